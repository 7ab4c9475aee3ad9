* deck with parameters on their own lines
.param amplitude=10m
.param trim=3
.param ibias_current=50n
.param bit_time=250u
.param amplitude_note=1
v1 a 0 {amplitude}
.end
