* slicer trim timing with eight code writes
.param fast_start = 20
.param fast_words = 64
.param cal_on = 2008
.param first_write = 32
.param write_period = 176
.param count_start = 5.7
.param count_end = 69.2
.param cal_off = 1264
.csparam cal_fall = {cal_off}

.control
let count = 0
while count < 8
  let count = count + 1
end
.endc
.end
