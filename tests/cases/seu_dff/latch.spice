* latch.spice    stand-in flip-flops for the sequential charge-injection search
* ----------------------------------------------------------------------------
* A switch writes the 10 fF node x from D while CLK is high. While CLK is low only 100 Mohm
* from a comparator of x holds it, so a strike that pulls x from 1.2 V below 0.6 V leaves it
* there: the critical charge is C VDD / 2 = 6 fC. Q is a comparator of x. Both comparators
* turn at 0.6 V, so the stand-ins run at 1.2 V only.
.subckt seu_latch CLK D Q VDD VSS
.model write sw vt=0.6 vh=0 ron=1k roff=1e12
swrite D x CLK VSS write
cstore x VSS 10f
bhold hold VSS v = 0.6 + 0.6 * tanh(100 * (v(x, VSS) - 0.6))
rhold x hold 100meg
bq Q VSS v = 0.6 + 0.6 * tanh(100 * (v(x, VSS) - 0.6))
.ends seu_latch

* x held by a source as well, so that no charge moves it
.subckt seu_held_latch CLK D Q VDD VSS
rclock CLK VSS 1meg
rdata D VSS 1meg
vhold x VSS 1.2
bq Q VSS v = 0.6 + 0.6 * tanh(100 * (v(x, VSS) - 0.6))
.ends seu_held_latch
