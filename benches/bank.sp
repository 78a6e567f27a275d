slow-ebb bank bench: Cd of both branches at all 64 trim codes

.include ../cells/core.spice
.include trim_map.spice

.control
let bank_list = trim_map
.endc

.include bank_measure.spice

.control
let step_fall = cd_fall[1,63] / cd_fall[0,62] - 1
let step_rise = cd_rise[1,63] / cd_rise[0,62] - 1
let worst = 100 * max(vecmax(step_fall), vecmax(step_rise))
let least = 100 * min(vecmin(step_fall), vecmin(step_rise))
let range_fall = cd_fall[63] / cd_fall[0]
let range_rise = cd_rise[63] / cd_rise[0]
let cd_low = 1e12 * cd_fall[0]
let cd_high = 1e12 * cd_fall[63]
* every code's Cd, for scripts/bank_fit.py
set height=1000
print trim_map cd_fall cd_rise > bank_cd.txt

echo "step_pct = $&worst"
echo "least_step_pct = $&least"
echo "range_fall = $&range_fall"
echo "range_rise = $&range_rise"
echo "cd_code0_pf = $&cd_low"
echo "cd_code63_pf = $&cd_high"
.endc

.end
