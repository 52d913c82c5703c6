* dff_write.sp    master held while the slave of uvr_dff_x1 is written
* ----------------------------------------------------------------------------
* D changes as late before each rising edge of CLK as the setup of the Liberty of the corner
* allows, rising before the first edge and falling before the second. While the slave is
* written, from each rising edge until CLK falls, the master's four nodes must stay near the
* rails they hold, and Q must take D.

* setup in ns of a rising and a falling D at the Liberty's first grid point (both transitions
* 0.0186 ns, the ramps of 31 ps here), rounded up to the whole ps and chosen by the corner's
* supply; a supply of no locked corner takes D 1 ns after the edge, and the bench fails
.param tsetup_rise = {abs(vdd-1.20) < 1e-3 ? 0.365n : (abs(vdd-1.08) < 1e-3 ? 0.579n : (abs(vdd-1.32) < 1e-3 ? 0.266n : -1n))}
.param tsetup_fall = {abs(vdd-1.20) < 1e-3 ? 0.459n : (abs(vdd-1.08) < 1e-3 ? 0.696n : (abs(vdd-1.32) < 1e-3 ? 0.309n : -1n))}
X1 clk d q vdd 0 uvr_dff_x1
Vdd vdd 0 dc {vdd}
Vclk clk 0 pulse(0 {vdd} 2n 31p 31p 1.969n 4n)
Vd d 0 pwl(0 0 {6n-tsetup_rise} 0 {6.031n-tsetup_rise} {vdd} {10n-tsetup_fall} {vdd} {10.031n-tsetup_fall} 0)
Cq q 0 5f

.control
tran 1p 13n

* slave written from the clock's rising edges (6 ns, 10 ns) to its falling ones (8 ns, 12 ns),
* at their 50 % points
meas tran m1_first min v(x1.m1) from=6.0155n to=8.0155n
meas tran m3_first min v(x1.m3) from=6.0155n to=8.0155n
meas tran m2_first max v(x1.m2) from=6.0155n to=8.0155n
meas tran m4_first max v(x1.m4) from=6.0155n to=8.0155n
meas tran m1_second max v(x1.m1) from=10.0155n to=12.0155n
meas tran m3_second max v(x1.m3) from=10.0155n to=12.0155n
meas tran m2_second min v(x1.m2) from=10.0155n to=12.0155n
meas tran m4_second min v(x1.m4) from=10.0155n to=12.0155n
meas tran q_first find v(q) at=8.0155n
meas tran q_second find v(q) at=12.0155n

* worst distance of a master node from the rail it holds, in percent of the supply
let rail = vecmax(v(vdd))
let worst = rail - m1_first
let worst = (worst + rail - m3_first + abs(worst - rail + m3_first)) / 2
let worst = (worst + m2_first + abs(worst - m2_first)) / 2
let worst = (worst + m4_first + abs(worst - m4_first)) / 2
let worst = (worst + m1_second + abs(worst - m1_second)) / 2
let worst = (worst + m3_second + abs(worst - m3_second)) / 2
let worst = (worst + rail - m2_second + abs(worst - rail + m2_second)) / 2
let worst = (worst + rail - m4_second + abs(worst - rail + m4_second)) / 2
let master_droop_pct = 100 * worst / rail
let q_high_pct = 100 * q_first / rail
let q_low_pct = 100 * q_second / rail
echo "master_droop_pct = $&master_droop_pct"
echo "q_high_pct = $&q_high_pct"
echo "q_low_pct = $&q_low_pct"
.endc
.end
