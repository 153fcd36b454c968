* rails.sp  supply current through the cells with no logic
* ------------------------------------------------------------------------------
* The tap and the filler draw no current between VDDH and VSS, so a short or a
* leaky tie shows up as a figure above the limit.
* ------------------------------------------------------------------------------

xtap  vddh_tap  0 irv_tap
xfill vddh_fill 0 irv_fill_1

vtap  vddh_tap  0 {vdd}
vfill vddh_fill 0 {vdd}

.control
op
let tap_na  = abs(i(vtap)) * 1e9
let fill_na = abs(i(vfill)) * 1e9
echo "tap_na = $&tap_na"
echo "fill_na = $&fill_na"
.endc

.end
