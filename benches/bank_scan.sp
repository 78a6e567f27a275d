slow-ebb bank scan: Cd of both branches at every bank value

.include ../cells/core.spice

.control
compose bank_list start=0 stop=1023 step=1
.endc

.include bank_measure.spice

.control
set height=2000
print bank_list cd_fall cd_rise > bank_scan.txt
echo "scanned = $&k"
.endc

.end
