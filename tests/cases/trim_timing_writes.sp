* slicer trim timing with eight code writes
.param fast_start = 20
.param fast_words = 64
.param cal_rise = 16
.param first_write = 2040
.param write_period = 176
.param count_start = 5.7
.param count_end = 69.2
.param cal_fall = 3296
.csparam write_first = {fast_start + 8*fast_words + first_write}

.control
let count = 0
while count < 8
  let count = count + 1
end
.endc
.end
