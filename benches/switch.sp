slow-ebb switch bench: on-resistance at mid-rail and off current of every mid-rail switch kind

.include ../cells/core.spice

Vdd vdd 0 {vdd}
Vmid mid 0 {vdd/2}
Vlow low 0 0

* on: 10 mV across a gate at mid-rail
Von_a on_a 0 {vdd/2+5m}
Von_b on_b 0 {vdd/2-5m}
Xon on_a on_b vdd 0 vdd 0 midrail_gate

* off: mid-rail on one side, either rail on the other
Voff_up up_a 0 {vdd/2}
Voff_down down_a 0 {vdd/2}
Xoff_up up_a vdd 0 vdd vdd 0 midrail_gate
Xoff_down down_a low 0 vdd vdd 0 midrail_gate
Vpull_up pull_up 0 {vdd/2}
Vpull_down pull_down 0 {vdd/2}
Xpullup pull_up vdd vdd midrail_pullup
Xpulldown pull_down 0 0 midrail_pulldown

.control
op
let ron = 10m / abs(i(von_a)) / 1k
let gate_to_vdd = 1e12 * abs(i(voff_up))
let gate_to_vss = 1e12 * abs(i(voff_down))
let pullup = 1e12 * abs(i(vpull_up))
let pulldown = 1e12 * abs(i(vpull_down))
let leak = max(max(gate_to_vdd, gate_to_vss), max(pullup, pulldown))
echo "ron_kohm = $&ron"
echo "gate_to_vdd_pa = $&gate_to_vdd"
echo "gate_to_vss_pa = $&gate_to_vss"
echo "pullup_pa = $&pullup"
echo "pulldown_pa = $&pulldown"
echo "leak_pa = $&leak"
.endc

.end
