* feedback_divider.sp  string resistances and fb capacitances of the divider
* ==========================================================================

* vout and fb held at their regulated levels, each driven in turn
vout    vout       0      dc 1.2 ac 1
vfb     fb         0      dc 0.6 ac 0
vbottom bottom     0      0

xdiv    vout fb bottom feedback_divider

.control
op
wrdata divider_dc.dat i(vout) i(vbottom)
ac lin 1 100k 100k
wrdata divider_vout.dat i(vfb)
alter vout ac = 0
alter vfb ac = 1
ac lin 1 100k 100k
wrdata divider_fb.dat i(vfb)
.endc
