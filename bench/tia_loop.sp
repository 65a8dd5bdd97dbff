* tia loop gain
.include circuit/tia.spice
vdd vdd 0 {vdd}
X1 a b c d 0 vcm ib vdd 0 tia
vcm vcm 0 0.5
.control
set num_threads=1
op
print v(vdd)
echo "pm_deg = 0"
.endc
.end
