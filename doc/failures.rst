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

Floating bank plates loaded by their wiring
-------------------------------------------

The first drawn core switched each bank bit with one switch in the strip below the array,
and the bottom plates reached it over a met2 bus in every column and a met3 line across the
bus bar. The bank bench on the extracted core read a worst step of 1.24% at tt and a range
of 1.66. An unselected plate floats, so it still adds its capacitance in series with the
parasitic of its floating net, and that net now carried 13 to 290 fF (22 fF on the unit
plate of bit 0, which is 12 fF itself). The small bits kept only a third of their weight.
Every bank plate now has its own W=0.42 L=0.5 switch under its tab, with the drain stacked
straight up to the plate, and only the gate lines run to the strip. A floating plate then
carries 1.5 fF (unit) to 6 fF (16-unit plate). The Rd strings moved above the array to free
the substrate under it.

Magic counts met4 over a MIM plate twice
----------------------------------------

With a full via3 field and met4 over the whole top plate, the extraction gave every 16-unit
plate about 9 fF of met4-to-met3 overlap next to the MIM device, and a unit plate 1.7 fF, so
Cd rose by 4.6% and the unit plates grew against the large ones. The met4 over capm is the
top plate's own net and shields nothing in silicon, but the extracted netlist is what is
simulated. Each plate is now reached by two via3 at its left edge and a short met4 arm from
the column spine, which leaves about 1 fF a plate.

Spare plates on the branch node
-------------------------------

The first spares in the Cd columns were shorted dummies on the branch node. Their bottom
plates coupled sideways into the neighbouring unit plates and added about 1 fF to each.
Spares are now dummies tied to the column rail, like the ring.

Trim range short on the drawn core
----------------------------------

With the switch under every plate, the trim bench on the extracted core put the code that
the kit's Rd would need at -2.62 at ss_cold and 57.5 at ff_hot, because the node wiring
(about 0.3 pF) and the unselected plates add to the fixed part of Cd and shrink the bank's
range. Cd0 went from 40 to 38 plates, and the trim map is now built from the drawn bank's
bit weights at the three corners (``scripts/bank_fit.py`` fitted to the bank bench) instead
of the kit's law alone. The same bench then gave 2.97 at ss_cold and 60.5 at ff_hot.

Bit weights of the drawn bank are not exactly additive
------------------------------------------------------

A least-squares fit of a base and nine bit weights to the 64 codes of the bank bench misses
single codes by up to 6 fF, and predicted a worst step of 0.975% where the bench read
1.017%. The map's step limit is therefore 0.96%, and the bank bench on the extracted core
reads 0.952% to 0.966% over the three corners.

Loop delay of the rising half read as zero
------------------------------------------

The first fit of the model at tt (``signoff sim signoff/slow_ebb.toml calibrate --corner
tt``) gave a loop delay of 0.3 ns for every rising half and 0.55 us for the falling ones.
The fit took the last crossing of the comparator inputs before the next phase edge, and in
the gap between the phases, with both input switches open, the inputs cross twice more. The
fit now takes the first crossing at least 1 us after the phase edge, which reads 0.96 us
for the rising half at code 8 and tt.

done stayed high after a new request
------------------------------------

The first cut of the calibration logic cleared done when the synchronised request started
the calibration, four ref_clk edges after the rise of cal, and never with ref_clk stopped.
For those 4 us a host polling done saw the result of the last calibration. done is now
gated by the raw cal against its last synchronised level, so it falls as soon as cal rises,
and the logic bench case ``again_after_done`` checks it 1 ns after the request.
