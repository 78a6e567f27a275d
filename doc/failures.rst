Design failures
===============

Each note gives what failed, the run that showed it, the cause and the fix. All runs here
are schematic simulations in ngspice 45 on the sky130 models.

Mid-rail gate too weak at ss_cold
---------------------------------

The switch bench read 5.2 Mohm at vdd/2 for the first mid-rail transmission gate (nfet
W=0.42 L=0.15, pfet W=0.42 L=0.3) at ss_cold, against the 1 Mohm row. At 0.81 V the pfet
is below threshold and the narrow nfet bin has a high threshold with 0.81 V of body bias.
The nfet became W=1 L=0.25, which read 0.42 Mohm at ss_cold and leaked 5 pA at ff_hot. The
1 kHz range later asked for 4 pA (see "Off current of the threshold switches at ff_hot").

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

Drift figure moved between two clean-clone runs
-----------------------------------------------

Two CI runs of the same content gave 97.69 and 98.59 ppm/C for ``drift_kit`` at ss_cold. The
drift bench ran its five temperatures three at a time in one folder, and every deck rewrote
``.spiceinit`` beside itself. A run that starts just after another thread has truncated the
file reads it empty and runs without ``ngbehavior=hsa``, which reads the kit models
differently. The -40 C deck of ``signoff sim signoff/slow_ebb.toml drift --corner ss_cold``
gives 100.3378 us as run and 100.3491 us with an empty ``.spiceinit``, and the second period
gives 98.59 ppm/C, the higher CI figure. With all eight cores busy, 3 and 9 of 300 ngspice
starts in a shared folder came up without the mode in two trials. The start-up file is now
replaced in one step and only when it differs (``scripts/oscsim.py``), and every deck that a
command bench runs fails when its log lacks the note of the hsa mode.

Trim reach over the process spread
----------------------------------

The crossings of process against passives needed codes outside the map: 66.97 for slow
transistors with low passives at -40 C and -2.41 for fast transistors with high passives at
85 C (kit's Rd, ``make crossings`` on the drawn core with a 9-bit bank and W=0.35 high_po).
The kit's FET corner widens the high_po body by about 0.011 um at ss and narrows it at ff,
which moves a W=0.35 piece by 3.4% and adds to the passive corner at these crossings. Three
attempts were made, each judged by the kit's code at the two crossings (``signoff sim
signoff/crossings.toml reach``, extracted core).

1. High_po body at W=0.69, 31 lines of 390.59 um a branch for the same Rd. The FET corner
   now moves a piece by 1.6%, but the string's poly-to-substrate capacitance grows fourfold
   to 0.89 pF a branch. It moves 19% with the cap corner, and the period at code 32 (ss, low
   passives) grew from 72.17 to 75.50 us, about 1.4% of it from the smaller CD term. The codes became 62.63 and -5.69, a span of 68.3 codes of the old
   map against 69.4, and the Cd that the bank must cover fell only from a ratio of 1.824 to
   1.810. The wider body stayed, because nothing else gained more.
2. A tenth bank bit of half a unit, and a map built on a fit of a scan of every bank value
   (see the next note) with a step limit of 0.99%. Cd0 went from 38 to 36 plates so that the
   bank can span the wider range (at 38 plates the generator ran out of bank values before
   the 64th code). The map spans 1.7835 at tt, 1.7930 at high and 1.7739 at low cap corner.
   The codes became 63.84 to 63.97 and -0.55 to -0.49, a span of 64.5 codes, 1.5 too many.
3. Cd0 as two tall plates over a column pair and the six inner rows of the array, with four
   16-unit plates. The MIM's dimension offset moves a 16-unit plate 3.9% between the high
   and low cap corners on top of the area term, and a tall plate 1.2%, so Cd0 narrows the
   spread by about 2.4%. Rd rose by 1.6% (bodies of 396.84 and 383.64 um) to centre the span.
   The map spans 1.7922, 1.8102 and 1.7746, and the codes became 62.52 to 62.66 and 0.23 to
   0.31, inside the range by 0.2 to 0.5 codes. The crossings of supply and temperature need
   2.38 to 60.07.

The search on ngspice's Rd still ends at code 63 or 0 at these two crossings, 2.2 to 2.6% from
10 kHz, because ngspice drops the res_xhigh_po coefficient, which moves Rd by about 2.7%
between 27 C and either end. That row stays open with its tool reason.

Bank bits interact
------------------

The least-squares fit of a base and ten bit weights to a scan of all 1024 bank values on the
extracted core missed by up to 3.7 fF, in a pattern that follows the big bits and not noise.
A term for each pair of bits brings the fit within 0.002 fF. The big bits' plates interact,
for example bits 8 and 9 set together read 6.8 fF less than the sum of each alone at tt. The
bank weights now carry the pair terms, the map is built on them, and the step limit is 0.99%
instead of the 0.96% that the old fit on 64 codes needed.

Gate lines of a tenth bit on the column buses
---------------------------------------------

The first drawing of the tenth bank bit put the bit drivers at a 22 um pitch to make room in
the switch strip. LVS of the core then found gf1 joined to vdd and vss, because the drops from
the strip pins to the bus-bar lines landed on the met2 slots of the array's column buses,
which the 12 um site grid keeps clear only at multiples of 12 um. The drivers stay on the
24 um pitch, the rising branch group moved 24 um to the right, and the strip is 396 um wide.

Width of the 1 kHz extension
----------------------------

The extension carries nine tenths of the 1 kHz Rd, so its width sets how far that range
spreads. Two effects pull in opposite directions. For a given resistance the poly-to-substrate
capacitance grows as the square of the width (0.106 fF/um2 of body in the kit's model), and
this capacitance is not trimmed by the bank and moves 19% over the cap corners against 11.5%
for the MIM. The FET corner's poly CD moves a W=0.35 high_po piece by 3.4% and a W=0.69 piece
by 1.6%. We estimated both at the start:

- W=0.69: about 6 pF of line a branch, acting as roughly 2.4 pF of fixed Cd. The bank's reach
  would fall from 1.81 to about 1.66, and the fox cap alone would move the period by about 4%
  over the cap corners.
- W=0.35: about 1.5 pF of line a branch. The CD adds about 1.3% of Rd at each process end on
  top of what the 10 kHz string has, and the fox cap about 1%.

The extension is W=0.35. The measured share on the extracted core turned out larger than the
estimate, because in the 1 kHz range the 10 kHz string (W=0.69, about 0.9 pF) sits at the top
of the voltage profile and counts almost whole. The share bench (``benches/share.py``) reads
1.48 to 2.18 pF (1.78 pF at tt), including the fixed delays, against 7.5 pF of Cd at bank 0. At the locked
corners the CD works against the passives (ss comes with high and ff with low passives), so
the 1 kHz range needs fewer codes there than the 10 kHz range.

Big bank plates leave gaps in the 10 kHz map
--------------------------------------------

The bank needs a reach of about 1.95 in total capacitance for the 1 kHz range. The first
attempt grew only the plates of bits 5 to 9 from 9.65 to 10.5 um. The bits below then summed
43 fF short of one big plate, and on the scan of the drawn bank the 10 kHz map spanned 1.728
instead of 1.792. The small plates then grew by the same area (half 1.74, unit 2.5, eight 7.33
um), which gave 1.776. A dynamic-programming search over all 1024 bank values found the same
top code as the greedy map, so the span was set by how differently small and big plates move
over the cap corners, not by the map. Raising the step limit from 0.99% to 0.995% gives 1.7915
back, still 0.005% under the 1% row with a fit that reproduces the scan within 4 aF.

Big plates against the met3 tab above
-------------------------------------

Drawn at 10.5 um on the 12 um grid, a big plate ended 0.9 um below the met3 tab of the site
above, and Magic's capm rules asked for 1.34 um (85 errors). The layout keeps the grid and the
x positions and lifts the contents of a site by 0.44 um for each big plate below it in its
column (2.64 um at most). The falling and rising centroids of every bit still coincide.

Range latch flipped by a timestep
---------------------------------

The share bench at ss_cold, bank 0, ran four periods at 1 kHz and then at 10 kHz. The range
latch went from 1 to 0 in a single 2.6 ns timestep at a comparator decision, with both its
storage node and its output moving at once and the latch closed. This is the bistable's
second solution accepted by Newton after a long timestep, not a disturbance. A 5 fF and a
10 fF wire load on the storage node and the inner output, as the drawn latch will have, keep
it in the same run.

Comparator too fast at an eighth of its current
-----------------------------------------------

With the tail at two units and the second stage at about half a unit, the 1 kHz delay was
about 3.7 us, and the jitter estimate at 1.62 V and 85 C read 303 ppm at tt, over the 300 ppm
row. The input noise is integrated up to 1/(2 t_d), so a shorter delay lets in more of it. A
53 fF MIM load on the first stage's output, switched in only in the 1 kHz range, stretches
the delay to 6.3 us at tt (8.4 us at ss_cold, 5.1 us at ff_hot), and the estimate falls to
258 ppm there (jitter bench, schematic comparator, ``signoff sim`` at each corner).

Off current of the threshold switches at ff_hot
-----------------------------------------------

The 1 kHz range asks for 4 pA at most from every switch on a threshold or Cd node. The
mid-rail gate read 5.3 pA and the Cc pulldown 5.3 pA on the switch bench at ff_hot. A longer
nfet in the gate does not help here, because the kit's nfet leaks less at L=0.18 than at 0.25
or 0.5 (2.0, 3.0 and 6.0 pA with 0.9 VDD across). The gate's nfet is W=1 L=0.18 and its pfet
L=0.5 (3.51 pA, of which about 1.6 pA is ngspice's gmin across the junctions). A single W=0.42
L=8 Cc pulldown leaked little, but its channel charge pulled the shared threshold down at
turn-off and moved the duty at tt from 49.62% to 50.37%. It is a stack of two W=0.42 L=0.18
(2.48 pA). The Cd pulldown is W=0.42 L=8 (2.78 pA), which still settles 14 pF in 10 us at
ss_cold. The bypass switches are a stack of two W=0.42 L=0.18 nfets (2.48 pA, 5.6 kohm at
ss_cold) and a W=2 L=1 pfet (2.02 pA, 11.7 kohm).

The bank's plate switches are not in that list, and they are the largest leak onto the Cd
nodes: an unselected plate floats near mid-rail, where a rising-bank nfet leaks 5.3 pA at
ff_hot, about 0.21 nA for the 40 plates of a branch, or 1.3% of the 1 kHz discharge current.
The switch bench prints it (``bank_rise_pa``, ``bank_branch_na``). The calibration removes it
at the calibration temperature; what it adds over supply shows in the ``supply_1k`` row at
ff_hot.

The extension swings in the 10 kHz range
----------------------------------------

The power bench at tt read 1.24 uW in the 10 kHz range against 1.13 uW before the extension.
The bypass ties the junction to the rail only while its branch is active. During the
precharge half the hold switch pulls the far end of the extension to the rail that Cd is
precharged to, so the whole extension (about 1.5 pF of line a branch) is charged and
discharged once a period, about 0.1 uW at 10 kHz. The row still holds. Keeping the extension
still in the 10 kHz range needs a series switch between the string and the extension, which
is not the topology of the range's plan.

10 kHz crossing moved out by the junction
-----------------------------------------

With the extension drawn, the short search at the crossing of fast transistors with high
passives at 1.62 V and 85 C needed the kit's code -0.10, and slow with low passives at -40 C
needed 61.91 (``signoff sim`` of the reach bench at those two crossings). Before, they needed
0.23 and 62.52. The junction's wiring (about 52 fF where the chain crosses the strip), the
bypass and the bigger plates lengthened the period at bank 0 by about half a code. Both
10 kHz string bodies are 0.55% shorter (394.66 and 381.53 um), which moves every 10 kHz code
up by about 0.6.

1 kHz trim reach at the crossings
---------------------------------

The crossings of process against passives spread the 1 kHz range further than the map
reaches. Runs of the reach bench in ``signoff/crossings.toml`` with range_1k set, kit's codes
at the two crossings at 1.62 V:

1. Extension of 205 um bodies, centred on the locked corners: -0.62 at fast transistors with
   high passives (85 C), 64.18 at slow transistors with low passives (-40 C), a spread of
   64.8 codes.
2. Extension of 205.8 um bodies, with the 10 kHz string 0.55% shorter, centred between the
   two crossings: -0.90 and 63.87, the same spread, now 0.9 codes past either end.
3. A bank with more reach, evaluated in the map generator on the fit of the drawn bank and not
   drawn: the four 16-unit plates of each branch's fixed part taken out of the fit's base
   (768 fF at tt), which raises the 1 kHz reach of the whole bank from 1.771 to 1.841. The
   map then stops before the top of the bank, because 63 steps of at most 0.995% at every
   cap corner and branch span only 1.801 at tt, 1.803 at the high and 1.795 at the low cap
   corner. The crossings need about 1.800 (64.8 codes of the present map's 0.907% mean
   step), so even a perfectly centred Rd would leave one crossing a fraction of a code
   outside, and the 10 kHz map, which would then have to start at bank value 111, spans only
   1.779 instead of 1.792, which the 10 kHz crossings need almost whole (1.778).

The 1 kHz map already uses the whole bank, because the string's share (1.48 to 2.18 pF over
the corners) is fixed capacitance that shrinks the bank's relative reach from 1.95 to 1.77.
The third attempt shows that a larger bank alone does not close the gap: past about 1.80 the
span is set by the step limit over the cap corners and both branches, where the string's
share and the plates move differently. The bank cannot grow on the 12 um grid (the big plates already lift the sites above them),
and a W=0.69 extension would roughly quadruple its line capacitance while halving its poly CD
share, which loses more reach than it saves spread. The locked corners need codes of about
4 and 59 in the 1 kHz range. The crossings stay open in ``signoff/pending`` with the best
figures. A coarse seventh trim bit would cover them, but that changes the interface.

Model parameters of the logic bench left behind the core
--------------------------------------------------------

The logic bench of the clean-clone CI run after the 1 kHz range was built calibrated ff_hot to
code 63, 1.99% from 10 kHz, while the calibrate bench of the same run found code 57 at 0.43%.
The logic bench reads the committed parameters in ``tb/params/``, and those were still fitted
on the bank before its plates of bits 5 to 9 grew from 9.65 to 10.5 um (bit 5 at 188 fF
against 224 fF now). The row ``logic_bench`` passed, because it checks that the logic finds
the best code of the model it is given, not the model. The parameters are now the fit of that
CI run's calibrate bench at each corner, the same bench as ``make model-params``, and
``tests/test_model_params.py`` compares their bank weights and Cd0 with the fit of the drawn
bank that the trim map is built on, which the old file fails by 15%.

CI past its time-outs on a slower machine
-----------------------------------------

A clean-clone CI run of the 1 kHz landing on another 8-core machine of the same kind took
4,306 s of wall time and 28,200 s of CPU, against 1,343 to 1,565 s here, and failed. The trim
bench at tt passed its 20-minute time-out, so function_tt, function and trim_reach gave no
value, and the crossings' reach bench at ss, 1.98 V, -40 C passed its 10 minutes. Every
figure that finished was the one of the run here. The cause was cost, not a fault of the
design: measured here on the same content (the first record in ``doc/ci.md``), the whole
search of the trim bench ran six or seven oscillator transients of 6.5 periods one after
another, 468 to 482 s at each corner, which left the time-out only 2.5 times the run, and the
crossings' longest run of 252 s left it 2.4 times. A machine two to three times slower, or a
loaded one, went past both.

The fix cut what each bench simulates without changing what it measures. The first whole
cycle after enable runs about 0.1% long and the next one is settled to about 1e-5, so every
period is now taken over settled cycles past the first, and each run stops once two of them
are in (3.8 target periods instead of 6.5 for the command benches, 420 us instead of 560 us
for the period bench, 380 us for the supply bench). The trim search starts from a one-step
estimate through the map and walks to the pair of codes that bracket the target, three runs
where the whole search took six or seven, and it finds the same code. The model fit sizes each
code's segment of its half-period run from that code's expected period. The crossings and the
1 kHz agreement row moved to ``make long``, and the fault of the range divider is aimed at the
logic bench. Every transient solves with KLU. Every time-out is now at least four times its
bench's longest run here. ``doc/ci.md`` has the runs before and after, bench by bench.

Bank steps over 1% under KLU
----------------------------

The first CI run with KLU for every simulation failed trim_step and core_step at tt and ff_hot
(1.00456% and 1.01027%, against 0.992008% and 0.992821% before), and the bank bench took 229 s
at ff_hot instead of 16 s. Its log showed dynamic gmin stepping in most of its 128 operating
points. An unselected bank plate floats behind its off switch, so its operating point is
held only by junction leakage. The likely cause is that KLU settles those plates at other
voltages than the sparse solver does, so their junction capacitance counts differently in Cd;
the plate voltages themselves were not compared. The bank bench, the bank scan and the model
fit's Cd runs now keep the sparse solver and give the earlier steps again (0.99201% and
0.99282% at tt and ff_hot, 16 s a run). The oscillator transients start from uic without an
operating point and keep KLU, which moved a settled period by 0.6 ppm at ss, 1.98 V, -40 C and
2.4 ppm in a mismatch sample at tt.

KLU twice as slow in the 1 kHz decks
------------------------------------

The same clean-clone run showed the 1 kHz period runs taking 73 to 89 s of CPU for 4.2 ms,
where the sparse solver had taken 50 to 71 s for 5.6 ms. Run alone, the power deck of the 1 kHz
range at tt took 37 s under KLU and 19 s under the sparse solver, with the same number of time
points, while the model fit's 1 kHz half-period run was faster under KLU (42 s against 52 s)
and every 10 kHz deck was faster by a fifth to a third. The cause was not found. The
oscillator decks now switch to the sparse solver in their control block when range_1k is
set (``benches/osc.spice``), which gave 21 s for that power run and the earlier power_1k
figure exactly.

Figures that moved with the shorter runs
----------------------------------------

Most figures of the clean-clone CI run after the cut are those of the run before, or differ
in the last printed digit (``doc/ci.md``, Figures). These moved by more. The causes of the
first two were traced on the waveforms of the half-period runs. The others fit the scatter of
the simulated cycles and were not traced further.

- agreement moved from 0.0133, 0.0150 and 0.0112% to 0.0154, 0.0129 and 0.0119% at tt, ss_cold and ff_hot.
  The agreement bench's half-period run steps the bank from code 32 to code 56, which turns
  bits 1, 3, 5 and 8 off. Their plates are left floating with a charge that depends on where
  in the cycle the step lands, and the period recovers over several cycles (-94 and -34 ppm
  in the first two whole cycles at tt). Shorter segments move the step to another point of
  the cycle, so the fitted model moves by about 20 ppm. The calibrate bench's run only turns
  bits on (code 8 to 56) and does not show it. This is the effect that the bank code latch of
  the temperature trim is planned to remove.
- trimmed_frequency_1k moved from 0.2574, 0.4825 and 0.3836% to 0.2663, 0.4816 and 0.3696% at tt, ss_cold and
  ff_hot, and agreement_1k (``make long``) from 0.0205, 0.0039 and 0.0162% to 0.0139, 0.0020
  and 0.0091%. In the 1 kHz range the simulated cycles scatter by 200 to 350 ppm from one to
  the next (mostly in the rising half's delay, at a 2 us largest step), and the fit now
  measures other cycles. supply_1k at ss_cold (``make long``) moved from 0.075% to 0.088%
  (0.069% in a run with KLU), and the 1 kHz kit code at fast transistors with high passives,
  1.98 V, 85 C from -0.87 to -0.90, which fits the same scatter.
- Under KLU the 10 kHz transients moved by a few ppm: function at ss_cold 0.2173 to 0.2175%,
  drift at ff_hot 404.14 to 404.19 ppm/C, supply at tt 0.0388 to 0.0386%, power 1.2429 to
  1.2430 uW, and trimmed_frequency by up to 0.0002 points.

Drawing the comparator, Schmitt trigger, bias and range latch
-------------------------------------------------------------

Each block was drawn by its own script in ``layout/`` and checked alone by its configuration
(``signoff/comparator.toml``, ``schmitt_nol.toml``, ``bias.toml``, ``range_latch.toml``).
These failures came up on the way. Figures are from those configurations' benches on the
extracted blocks unless a schematic run is named.

- Tap contacts off the grid. Magic flagged tap contacts off the 5 nm grid. The shared tap
  bar now centres its licons (0.34 um pitch) and mcons (0.36 um) on the bar, and every bar
  length is a multiple of 10 nm, so every contact lands on the grid.
- Dummies counted as devices. LVS reported extra lvt pfets in the comparator until the
  dummies at the ends of the input pair had gate, source and drain on one net (tail), which
  netgen leaves out of the comparison.
- Gate bars over mixed lengths. A poly bar joining an L=9 and an L=0.5 gate reached half the
  longer length past the short gate and broke poly spacing to the next device. Gates of
  different length now get a bar each.
- The 1 kHz stage capacitor first sat closer to a met3 shape than the 1.2 um that the kit
  asks between a MIM plate's met3 and other met3 (capm.2b).
- The comparator's first extracted decision delay was 0.48 us at tt in the 10 kHz range
  against 0.41 us for the schematic, because the stage node's met2 ran the whole block. The
  stage and mirror tracks now run only over the lower row (0.41 us).
- Interdigitating the mirror. Two W=0.5 L=8 devices cannot be split into fingers, so the
  first drawing placed them side by side. Drawn ABBA as four W=0.5 L=8 fingers, each device
  had twice its W/L, and the delay grew from 0.82 to 1.31% of the half-period at tt in the
  10 kHz range: the stronger load sets the stage node lower at balance, and the second
  stage, sized a little weaker than the load, then needs a longer swing. The fingers are now
  W=0.5 L=16, which keeps each device's W/L at four times its area. In one row they made
  the block 111 um long (1,827 um2), so they are drawn as a stack of four single-finger
  diffusions (diode, load, load, diode) beside the pair, and the block is back at
  1,072.6 um2. A first gate pad drawn with the shared gate bar reached half the gate length
  (8 um) sideways into the pair and shorted inp to inn; the pad is now drawn on the gate
  itself. The delays came out at 0.80, 0.82 and 0.77% in the 10 kHz range and 1.15, 1.31 and
  1.01% in the 1 kHz range at tt, ss_cold and ff_hot (row ``comparator_delay``, at most
  1.5%).
- Schmitt trigger strip against the logic. The res_high_po strip first overlapped the logic
  row's n-well and implant spacing; it now keeps the rules' distance, and a met1 notch
  between two tracks was filled with 0.32 um wide tracks.
- Non-overlap gap too long. Drawn with the schematic's seven pieces of 250 um, the gap was
  117.7 ns at tt, 167.3 ns at ss_cold and 86.2 ns at ff_hot (98.6 ns on the schematic at tt),
  because the line's heads add resistance and its wiring adds capacitance on the ramp node.
  The pieces were shortened to 215 um, which gave 94.8 ns at tt.
- Folding the delay line. Folded into 31 pieces side by side below the logic, at the same
  total resistance, the gap rose again to 101.5 ns at tt, because the 30 li turns and the
  extra heads raised the line's internal node capacitance from 3.9 to 16.6 fF. The pieces
  are now 45.8 um (1.44 Mohm with heads), which gives 95.8 and 93.7 ns at tt, 135.5 and
  116.9 ns at ss_cold and 71.7 and 76.0 ns at ff_hot (row ``phase_gap``, at least 50 ns).
- Bias current lower with XMN2 in units. XMN2 (W=32) was drawn as eight W=4 units around
  XMN1. In the kit's binned models eight W=4 devices carry about 5% less than one W=32, so
  the schematic now lists the eight units, and the resistor, drawn as 94 pieces of W=0.35
  side by side, was cut to 68.525 um a piece so that each piece's heads (about 0.96 kohm)
  are included and the unit current stays at 21.04 nA at tt (14.34 nA at ss_cold, 28.85 nA at
  ff_hot). LVS compares the total resistor length, so the schematic lists every piece.
- Range latch. With its 5 and 10 fF wire estimates gone, the latch holds through a burst of
  phase edges at every corner on the extracted layout (row ``latch_hold``: rng and rngb stay
  48.2% of the supply from mid-rail at ss_cold, against at least 25%), and in every 1 kHz run of the whole circuit
  (rows ``range_change`` and every 1 kHz row of ``signoff/slow_ebb.toml`` and
  ``signoff/long/``).

A string node at 1,277 V in a half-period run
---------------------------------------------

One run of the model fit's half-period deck at ss_cold in the 1 kHz range, with the folded
Schmitt trigger and the first drawing of the comparator's mirror, fitted a rising-branch Rd
of 3.7 Mohm and missed trimmed_frequency_1k by 13%. Its rising halves after the first period
were 32 to 48 us long. The waveforms showed the falling branch's string, precharged with both
ends held at vdd, jump in one 15 ns time step from 1.5 V to 1,277 V and climb to 16 kV, and
the comparator inputs were pulled up past the supply. The same deck with the Schmitt trigger
as a schematic, or with the extraction as it was but a tighter reltol, the sparse solver or
an rshunt, ran normally, and so did the same bench with the final comparator. The cause is
the res_xhigh_po body as ngspice builds it: a behavioural resistor whose value falls with the
voltage across it and reaches zero at about 1.7 kV across a 205.8 um piece, so the equations
of a string also have a solution at kilovolts, and a Newton step can land on it. No circuit
change can remove that solution. Every deck's figures are checked against their limits, so a
run that lands there fails its row instead of passing.

Duty 0.4 points below 50%
-------------------------

With every block extracted, the period bench gave a duty of 49.60% at tt in the 10 kHz range
(49.69% at 1 kHz, 49.51% at ff_hot) and 48.85% in the worst of 30 mismatch samples. One
settled period at tt was split on its waveforms: the low (rising) half ran 0.805 us longer,
0.298 us of it in the RC time to the threshold (the rising branch's Cd carries 21 fF more,
about 15 fF of it wiring, and its pfet bypass drops a little more than the nfet stack),
0.463 us in the comparator's decision and 0.044 us in the Schmitt trigger. The comparator
tripped 1.71 mV above its inn input, because Xgain, sized a little weaker than the load,
drew 1.5 times the second stage's 80 nA source at the mirror voltage, and its class A output
rose on 80 nA only. The comparator's own bench had measured the falling decision only
(0.77 to 1.30% of the half-period); the rising one was 1.45 to 1.76%, over the row's 1.5%.

Three changes to Xgain alone were tried on the schematic, where the rising decision was 1.24
to 1.47% and the extraction adds about 0.2 to 0.3 points: W=0.5 L=16, the mirror's own
density, which trips at the balance but doubles the gate on the stage node (the longer
decision 1.52 to 1.60%); W=0.42 L=13.44, the same W/L on a narrower gate (1.34 to 1.48%,
too close to the bound to survive the extraction); and W=0.5 L=12 (1.46 to 1.58%). The second stage now has six source units (120 nA, what Xgain draws at the mirror
voltage) and the 1 kHz half unit is L=3 (about 13 nA) instead of L=4, which gave 1.10 to
1.44% extracted for the longer of the two decisions (row ``comparator_delay``, which now
takes both directions). The 10 kHz power rose from 1.246 to 1.282 uW at tt. The rest of the
skew is the RC part, which the threshold networks now take up: the Cc1 plates are 9.62 um
against 9.65 um for Cc2 in both branches, so both thresholds sit about 2.7 mV below the
midpoint, which lengthens the falling half and shortens the rising one by the same time.
The range lines in the comparator were also moved two tracks away from out, which cut its
coupling onto rng from 1.48 to 0.66 fF.

Range change judged against an unsettled cycle
----------------------------------------------

``make crossings`` with every block extracted gave range_change 1 at slow transistors with
high passives, 85 C and 1.62 V. The held cycles were all 100.68 us, and the latch did not
move, but the bench compared them with the cycle just before the flip, the second after
enable, which still ran 101.23 us (0.55% long, against a 0.1% bound). The flip now comes
after the third cycle and en drops a cycle later, so the reference is a settled cycle.
