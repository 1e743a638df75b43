# I/O pin regions

# Give every lane a stretch of the edge of its own
# Placed freely, the pins follow the cells that they drive, and the transmit lanes' data and
# serializer pins crowded one stretch of the lower edge, where global routing overflowed. Each
# lane's pins now share a stretch of their own, four lanes an edge, and the register, clock
# and sideband pins take the middle of the left edge.
proc lane_pins {lane} {
  set names {}
  foreach port {tx_word_o rx_word_i} {
    for {set bit 0} {$bit < 8} {incr bit} {
      lappend names "$port\[[expr {8 * $lane + $bit}]\]"
    }
  }
  foreach port {tx_data_i rx_data_o} {
    for {set bit 0} {$bit < 16} {incr bit} {
      lappend names "$port\[[expr {16 * $lane + $bit}]\]"
    }
  }
  foreach {port width} {trim_even_o 6 trim_odd_o 6 deskew_o 7} {
    for {set bit 0} {$bit < $width} {incr bit} {
      lappend names "$port\[[expr {$width * $lane + $bit}]\]"
    }
  }
  foreach port {word_clk gain_high_o dcoc_fast_o cal_en_o} {
    lappend names "$port\[$lane\]"
  }
  return $names
}

set die [[ord::get_db_block] getDieArea]
set width [ord::dbu_to_microns [$die xMax]]
set height [ord::dbu_to_microns [$die yMax]]

# Split each edge into equal stretches, with a margin at the corners
proc stretches {length count} {
  set margin 20.0
  set step [expr {($length - 2 * $margin) / $count}]
  set result {}
  for {set i 0} {$i < $count} {incr i} {
    lappend result [format "%.2f-%.2f" [expr {$margin + $i * $step}] [expr {$margin + ($i + 1) * $step - 1.0}]]
  }
  return $result
}

set bottom [stretches $width 4]
set right [stretches $height 4]
set top [stretches $width 4]
set left [stretches $height 5]

for {set lane 0} {$lane < 4} {incr lane} {
  set_io_pin_constraint -pin_names [lane_pins $lane] -region bottom:[lindex $bottom $lane]
  set_io_pin_constraint -pin_names [lane_pins [expr {$lane + 4}]] -region right:[lindex $right $lane]
  set_io_pin_constraint -pin_names [lane_pins [expr {$lane + 8}]] -region top:[lindex $top [expr {3 - $lane}]]
}
set_io_pin_constraint -pin_names [lane_pins 12] -region left:[lindex $left 4]
set_io_pin_constraint -pin_names [lane_pins 13] -region left:[lindex $left 3]
set_io_pin_constraint -pin_names [lane_pins 14] -region left:[lindex $left 1]
set_io_pin_constraint -pin_names [lane_pins 15] -region left:[lindex $left 0]

# Registers, clocks and sideband in the middle of the left edge
set common {clk clk_tx rst_ni psel_i penable_i pwrite_i pready_o pslverr_o sb_i sb_o tx_ready_o rx_valid_o link_up_o}
foreach {port width} {paddr_i 12 pwdata_i 32 prdata_o 32} {
  for {set bit 0} {$bit < $width} {incr bit} {
    lappend common "$port\[$bit\]"
  }
}
set_io_pin_constraint -pin_names $common -region left:[lindex $left 2]
