slow-ebb switch bench: on-resistance at mid-rail and off current of the branch switches

.include ../cells/core.spice

Vdd vdd 0 {vdd}

* on: 10 mV across a gate at mid-rail
Von_a on_a 0 {vdd/2+5m}
Von_b on_b 0 {vdd/2-5m}
Xon on_a on_b vdd 0 vdd 0 midrail_gate

* Off current is taken from a node held at mid-rail and from one held 0.9 VDD away from the
* switch's rail, and the worse of the two counts. Note that ngspice's gmin adds 1 pA for each
* volt across a junction, so a switch to one rail reads about 1 pA more at mid-rail and 1.8 pA
* more at 0.9 VDD than the device leaks.

* transmission gate, either rail on the far side
Vgate_mid_up gate_mid_up 0 {vdd/2}
Vgate_mid_down gate_mid_down 0 {vdd/2}
Vgate_low_up gate_low_up 0 {0.1*vdd}
Vgate_high_down gate_high_down 0 {0.9*vdd}
Xgate_mid_up gate_mid_up vdd 0 vdd vdd 0 midrail_gate
Xgate_mid_down gate_mid_down 0 0 vdd vdd 0 midrail_gate
Xgate_low_up gate_low_up vdd 0 vdd vdd 0 midrail_gate
Xgate_high_down gate_high_down 0 0 vdd vdd 0 midrail_gate

* Cc precharge
Vcc_up_mid cc_up_mid 0 {vdd/2}
Vcc_up_far cc_up_far 0 {0.1*vdd}
Vcc_down_mid cc_down_mid 0 {vdd/2}
Vcc_down_far cc_down_far 0 {0.9*vdd}
Xcc_up_mid cc_up_mid vdd vdd midrail_pullup
Xcc_up_far cc_up_far vdd vdd midrail_pullup
Xcc_down_mid cc_down_mid 0 0 midrail_pulldown
Xcc_down_far cc_down_far 0 0 midrail_pulldown

* Cd precharge
Vcd_up_mid cd_up_mid 0 {vdd/2}
Vcd_up_far cd_up_far 0 {0.1*vdd}
Vcd_down_mid cd_down_mid 0 {vdd/2}
Vcd_down_far cd_down_far 0 {0.9*vdd}
Xcd_up_mid cd_up_mid vdd vdd cd_pullup
Xcd_up_far cd_up_far vdd vdd cd_pullup
Xcd_down_mid cd_down_mid 0 0 cd_pulldown
Xcd_down_far cd_down_far 0 0 cd_pulldown

* Rd extension bypass
Vbypass_down_mid bypass_down_mid 0 {vdd/2}
Vbypass_down_far bypass_down_far 0 {0.9*vdd}
Vbypass_up_mid bypass_up_mid 0 {vdd/2}
Vbypass_up_far bypass_up_far 0 {0.1*vdd}
Xbypass_down_mid bypass_down_mid 0 0 bypass_pulldown
Xbypass_down_far bypass_down_far 0 0 bypass_pulldown
Xbypass_up_mid bypass_up_mid vdd vdd bypass_pullup
Xbypass_up_far bypass_up_far vdd vdd bypass_pullup

* Bank plate switch, the same device as in cells/trim_bank.spice, with its floating plate at
* mid-rail. Its leakage reaches the Cd node through the plate. It is printed, not part of leak_pa.
Vbank_fall bank_fall 0 {vdd/2}
Vbank_rise bank_rise 0 {vdd/2}
XMbank_fall bank_fall vdd vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41
XMbank_rise bank_rise 0 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.41 ps=1.41

.control
op
let ron = 10m / abs(i(von_a)) / 1k

let gate = 1e12 * max(max(abs(i(vgate_mid_up)), abs(i(vgate_mid_down))), max(abs(i(vgate_low_up)), abs(i(vgate_high_down))))
let cc_pullup = 1e12 * max(abs(i(vcc_up_mid)), abs(i(vcc_up_far)))
let cc_pulldown = 1e12 * max(abs(i(vcc_down_mid)), abs(i(vcc_down_far)))
let cd_pullup = 1e12 * max(abs(i(vcd_up_mid)), abs(i(vcd_up_far)))
let cd_pulldown = 1e12 * max(abs(i(vcd_down_mid)), abs(i(vcd_down_far)))
let bypass_pulldown = 1e12 * max(abs(i(vbypass_down_mid)), abs(i(vbypass_down_far)))
let bypass_pullup = 1e12 * max(abs(i(vbypass_up_mid)), abs(i(vbypass_up_far)))

let cc = max(cc_pullup, cc_pulldown)
let cd = max(cd_pullup, cd_pulldown)
let bypass = max(bypass_pulldown, bypass_pullup)
let leak = max(max(gate, cc), max(cd, bypass))

echo "ron_kohm = $&ron"
echo "gate_pa = $&gate"
echo "cc_pullup_pa = $&cc_pullup"
echo "cc_pulldown_pa = $&cc_pulldown"
echo "cd_pullup_pa = $&cd_pullup"
echo "cd_pulldown_pa = $&cd_pulldown"
echo "bypass_pulldown_pa = $&bypass_pulldown"
echo "bypass_pullup_pa = $&bypass_pullup"
echo "leak_pa = $&leak"

* every plate of a branch unselected at bank 0
let bank_fall = 1e12 * abs(i(vbank_fall))
let bank_rise = 1e12 * abs(i(vbank_rise))
let bank_branch = 40 * max(bank_fall, bank_rise) / 1000
echo "bank_fall_pa = $&bank_fall"
echo "bank_rise_pa = $&bank_rise"
echo "bank_branch_na = $&bank_branch"
.endc

.end
