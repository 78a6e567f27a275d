Design failures
===============

Each note gives what failed, the run that showed it, the cause and the fix. All runs here
are schematic simulations in ngspice 45 on the sky130 models.

Mid-rail gate too weak at ss_cold
---------------------------------

The switch bench read 5.2 Mohm at vdd/2 for the first mid-rail transmission gate (nfet
W=0.42 L=0.15, pfet W=0.42 L=0.3) at ss_cold, against the 1 Mohm row. At 0.81 V the pfet
is below threshold and the narrow nfet bin has a high threshold with 0.81 V of body bias.
The nfet is now W=1 L=0.25, which reads 0.42 Mohm at ss_cold and leaks 5 pA at ff_hot.

Trapezoidal ringing stopped the oscillator
------------------------------------------

In the first 30-sample period run at tt, 3 samples stopped after one cycle. The
comparator input nodes rang from step to step and one swing went to -0.8 V, which
no device can drive. This is trapezoidal integration ringing on the switched comparator
inputs. Every simulation now runs with Gear integration (``[spice] options`` in the
configuration).

Timestep jumps on the branch nodes
----------------------------------

With Gear at the default tolerances, one sample in 30 still stopped: the 10 pF falling
node jumped from 0.89 V to -1.32 V in a single 6 ns step while the comparator switched,
and the run went on from that state. Tighter tolerances remove the jump in that sample,
so it is a timestep accepted in error, not a circuit effect. Every simulation now runs at
reltol 1e-4 and trtol 1, and the 30-sample run completes.

False operating point between two xhigh pieces
----------------------------------------------

The supply ramp of the startup bench, which starts from 0 V, gave no oscillation at tt.
The operating point at 0 V put the node between the two res_xhigh_po pieces of the rising
Rd at 6.25 kV and held both branch nodes below ground, and the branch never recovered.
The behavioural body of res_xhigh_po in ngspice allows such a solution where a node is
joined only by xhigh pieces. Each Rd now has its xhigh part as one piece (w=0.69),
and the ramp starts cleanly (0.25 periods at tt).

Comparator noise over the jitter budget
---------------------------------------

The first comparator (8-unit tail, 160 nA, nfet mirror at L=4) gave 199 uV rms over
1/(2 t_d) in the jitter bench at tt, so the estimate was 329 ppm against 300. The nfet
mirror roughly doubled the input pair's noise. A 12-unit tail (240 nA) with the mirror
at L=6 gave 262 ppm at tt, but the crossings at 1.62 V and 85 C then gave 318 ppm (ff)
and 326 ppm (ss), because the threshold slope falls with the supply and the noise rises
with temperature. The tail is now 16 units (320 nA) and the mirror is at L=8, which also
stretches t_d to about 0.57 us and so narrows the noise bandwidth: 219 ppm at tt, 270 ppm
at ss and 1.62 V, 85 C, and 264 ppm at ff and 1.62 V, 85 C. Power at tt rose from 0.80
to 1.10 uW over the three steps.

Wide bias devices do not mirror the unit
----------------------------------------

A W=16 L=2 pfet on the bias of a W=2 L=2 unit carried 77 nA instead of 160 nA in the
comparator's first test, because the narrow unit falls in a model bin with about twice the
current per um. Every current source on vbp is now a repeated W=2 L=2 unit.

Bank capacitance read low through the input switch
--------------------------------------------------

The first bank bench read Cd through the comparator input switch and found 7.17 pF at
code 0 instead of about 7.8 pF. At 1 kHz the 7 Mohm Rd conducts more than Cd, and the
switch resistance in series turns part of that into an apparent loss of capacitance. The
bench now probes the branch node itself.

Bank step read high at ff_hot
-----------------------------

The whole sign-off run gave a worst step of 1.18% at ff_hot against 0.95% at tt and
ss_cold. The bank bench read Cd at 1 kHz, where the conductance of an off bank switch at
ff and 85 C is comparable with that of a 12 fF unit plate, so an unselected small plate
partly counted as selected. In the oscillator the same switch leaks a few pA against
about 130 nA in Rd. The bench now reads Cd at 100 kHz and gives 0.955% at ff_hot.
