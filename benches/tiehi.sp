* tiehi.sp    output of the tie-high under a DC load
* ----------------------------------------------------------------------------

X1 hi vdd 0 uvr_tiehi
Vdd vdd 0 dc {vdd}
Iload hi 0 dc 1u

.control
op
let hi_drop_mv = (v(vdd) - v(hi)) * 1000
echo "hi_drop_mv = $&hi_drop_mv"
.endc
.end
