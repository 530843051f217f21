* sky130_fd_sc_hd__ebufn_4 TE_B to Z disable, output held at half the supply and pulled to the other rail

.param slew=75p load=7f
.param input_pct=50 slew_low_pct=20 slew_high_pct=80 slew_derate=1
.param ramp={slew*slew_derate*100/(slew_high_pct-slew_low_pct)}
.param start=200p pull=10k

.csparam slew={slew}
.csparam load={load}
.csparam input_pct={input_pct}
.csparam slew_low_pct={slew_low_pct}
.csparam slew_high_pct={slew_high_pct}
.csparam slew_derate={slew_derate}
.csparam supply={vdd}
.csparam start={start}

vpwr vpwr 0 {vdd}
vte te 0 pwl(0 0 {start} 0 {start+ramp} {vdd})

* held output
xheld0 0 te 0 0 vpwr vpwr zheld0 sky130_fd_sc_hd__ebufn_4
xheld1 vpwr te 0 0 vpwr vpwr zheld1 sky130_fd_sc_hd__ebufn_4
vheld0 zheld0 0 {vdd/2}
vheld1 zheld1 0 {vdd/2}

* pulled output
xpull0 0 te 0 0 vpwr vpwr zpull0 sky130_fd_sc_hd__ebufn_4
rpull0 zpull0 vpwr {pull}
cpull0 zpull0 0 {load}
xpull1 vpwr te 0 0 vpwr vpwr zpull1 sky130_fd_sc_hd__ebufn_4
rpull1 zpull1 0 {pull}
cpull1 zpull1 0 {load}

.control
set num_threads=1
tran 0.5p 2n

let te_level = supply * input_pct / 100
meas tran te_cross when v(te)=$&te_level rise=1

* held current as a share of its enabled value
* the last crossing counts because TE_B couples into Z and can bring the current back over 10%
meas tran held_on0 find i(vheld0) at=$&start
meas tran held_on1 find i(vheld1) at=$&start
let held_share0 = i(vheld0) / held_on0
let held_share1 = i(vheld1) / held_on1
meas tran held_off0 when held_share0=0.1 fall=last
meas tran held_off1 when held_share1=0.1 fall=last

* pulled output leaving its level
meas tran pull_level0 find v(zpull0) at=$&start
meas tran pull_level1 find v(zpull1) at=$&start
let pull_mark0 = pull_level0 + 0.1 * supply
let pull_mark1 = pull_level1 - 0.1 * supply
meas tran pull_off0 when v(zpull0)=$&pull_mark0 rise=1
meas tran pull_off1 when v(zpull1)=$&pull_mark1 fall=1

let held_0_to_z = held_off0 - te_cross
let held_1_to_z = held_off1 - te_cross
let pull_0_to_z = pull_off0 - te_cross
let pull_1_to_z = pull_off1 - te_cross
print slew load input_pct slew_low_pct slew_high_pct slew_derate
print held_0_to_z
print held_1_to_z
print pull_0_to_z
print pull_1_to_z
quit
.endc
.end
