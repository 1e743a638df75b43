// Saturating counter

module sicfwd_counter_sat #(
  parameter int unsigned Width    = 16,
  parameter int unsigned AddWidth = 5
) (
  input  logic                clk,
  input  logic                rst_ni,
  input  logic                clear_i,
  input  logic                increment_i,
  input  logic [AddWidth-1:0] add_i = '0,
  output logic [Width-1:0]    count_o
);

  localparam int unsigned SumWidth = (Width > AddWidth ? Width : AddWidth) + 2;
  localparam logic [SumWidth-1:0] Max = SumWidth'({Width{1'b1}});

  logic [Width-1:0]    count_d, count_q;
  logic [SumWidth-1:0] sum;

  // Add in a wider word, then clamp
  always_comb begin
    sum = SumWidth'(count_q) + SumWidth'(add_i) + SumWidth'(increment_i);
    if (clear_i) begin
      count_d = '0;
    end else if (sum > Max) begin
      count_d = '1;
    end else begin
      count_d = sum[Width-1:0];
    end
  end

  always_ff @(posedge clk or negedge rst_ni) begin
    if (!rst_ni) begin
      count_q <= '0;
    end else begin
      count_q <= count_d;
    end
  end

  assign count_o = count_q;

endmodule
