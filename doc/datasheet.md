# slow-ebb datasheet

slow-ebb is a 10 kHz wake-up timer for SKY130 that needs no bandgap and no crystal, with a
1 kHz range for lower power (0.18 uW instead of 1.28 uW at tt). A
relaxation oscillator of the capacitive-discharging kind runs from the supply, and a small
block of calibration logic trims it against the host's 1 MHz reference. After that the
reference can stop. Either range is calibrated the same way. A calibration leaves the clock
within 0.56% of 10 kHz or 1 kHz, and the code is then held. From 1.62 to 1.98 V the supply
moves the frequency by at most 0.413% in the 10 kHz range and 0.060% in the 1 kHz range
(bank and supply benches, every block extracted, see Figures). When the temperature moves,
the frequency moves with it. After one calibration at 27 C the drift bench (every block
extracted) shifts it by up to 1.11% at -40 C with the kit's resistor models (1.32% in the
1 kHz range), and by up to 1.51% at 85 C with the older library's coefficient for
res_xhigh_po. A host that needs 0.75% over -40 to 85 C must therefore calibrate again as the
temperature changes (see After a calibration: temperature).

In each half-period a capacitor Cd, precharged to one rail, moves through a resistor Rd
toward a threshold of VDD/2. The threshold is made by sharing charge between two nearly
equal capacitors, one precharged to each rail, so the half-period is Rd Cd ln 2 and VDD
drops out. The first capacitor is 0.6% smaller than the second in both branches, which puts
both thresholds about 2.7 mV low, lengthens the falling half and shortens the rising one by
the same amount, and so centres the duty that the rising branch's slightly slower RC and
the comparator's slightly later rising decision would otherwise skew.
Two mirror-image branches take turns, one falling toward ground and one rising toward VDD,
and one comparator serves both. Its offset therefore lengthens one half as much as it
shortens the other, and the period keeps only the comparator's delay. Rd is res_xhigh_po in
series with res_high_po in the ratio that cancels their first-order temperature
coefficients, and Cd is cap_mim_m3_1 with a 10-bit binary bank behind a 64-entry trim map.

## Block diagram

```
                 en (to both blocks)
                  │
   ┌──────────────┼───── slow_ebb_osc (SPICE) ────────────────┐
   │              v                                           │
   │  bias ── vbp ──> comparator ── cmp ──> schmitt_nol       │──> clk_out
   │   │                 ^                    │               │
   │   │        inp, inn │     pf pfb pr prb  │               │
   │   │           core ─┘ <──────────────────┘               │
   │   │            ^ b0..b9      range latch  <──────────────│<── range_1k
   └───┼────────────┼──────────────────┼──────────────────────┘
       │ ready      │ bank[9:0]        │ range_q  clk_out as osc_clk
       v            │                  v                │
   ┌────────────────┴──── slow_ebb_cal (SystemVerilog) ─v─────┐
   │  reset while en or ready is low, synchronisers,          │<── ref_clk
   │  window counter over 16 periods (ref_clk / 10 at 1 kHz), │<── cal
   │  successive approximation, trim map of the range         │──> done, trim[5:0]
   └──────────────────────────────────────────────────────────┘
```

The analog top `slow_ebb_osc` (`cells/slow_ebb_osc.spice`) holds the core (both branches and
their trim banks, drawn by `layout/core.py`), the comparator, the Schmitt trigger with the
non-overlapping phase generator, and the bias with its ready flag. The calibration logic
`slow_ebb_cal` (`rtl/slow_ebb_cal.sv`) runs on ref_clk and drives the bank of the analog top
through the trim map of the range. The integrator connects the two as drawn: clk_out to
osc_clk, ready to ready, bank to b0 to b9, range_q to range_q, and en to both. range_1k goes to
the analog top only.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | High runs the oscillator. Low powers down bias and comparator, holds both branches precharged and resets the logic |
| ref_clk | input | 1 MHz reference. It must run from the calibrate request until done rises, and may stop otherwise |
| cal | input | Calibrate request, a level, raised while ref_clk runs and held until done rises |
| range_1k | input | Range, a level: low for 10 kHz, high for 1 kHz. It is latched while en or ready is low and held while the timer runs, so a change takes effect at the next enable |
| clk_out | output | 10 kHz or 1 kHz clock, 50% duty, high during the falling half, load 20 fF |
| done | output | High once a calibration has finished. Low during reset and from the rise of cal until that calibration ends |
| trim[5:0] | output | Trim code, 32 after reset |

Inside, bank[9:0] carries the trim map of trim to the analog top, ready tells the logic
that the bias has settled, and range_q is the latched range, which sets both the analog top
and the logic.

## Power-up and calibration

The logic is held in reset while en or ready is low, with trim at 32 and done low. This
holds also when the supply ramps with en tied high, because ready stays low until the bias
has settled. ready rises 13 to 22 us after en (the calibrate bench's fit at the three
corners), and the oscillator starts at once with a full falling half, at code 32, between 7.94 and
12.53 kHz over the three corners (trim bench, every block extracted).

A calibration then goes as follows:

1. The host starts ref_clk at 1 MHz.
2. The host raises cal and holds it high. done falls at once if it was high.
3. The logic sees the rise on two ref_clk edges and searches the six trim bits, most
   significant first. Each trial code settles for two oscillator periods, and the logic
   counts ref_clk cycles over the next 16 periods. A bit is cleared when the count is
   above 1600. One more window measures the neighbouring code where needed, and the code
   whose count lies nearer 1600 is kept.
4. done rises. The host may then drop cal and stop ref_clk. The code is held while en
   stays high.

The host must keep cal high until done rises, and keep ref_clk running from the rise of
cal until done rises. A calibration takes six or seven windows of 18 oscillator periods,
which is 10.5 to 12.1 ms at the three corners in the calibrate bench and at most 13.7 ms
over the cases of the logic bench (a target near code 0). Dropping en, or a loss of ready,
resets the logic at once, so the host must calibrate again after every enable.

A new rise of cal during a calibration starts the search again from code 32. A rise after
done pulls done low at once, and done stays low until the new calibration has finished, so
the host never reads the done of an earlier calibration.

## The 1 kHz range

range_1k high selects the 1 kHz range. Each branch's Rd then runs on through an extension about
nine times its own length, the comparator runs from about an eighth of its current, and the
analog top draws 0.17 uW at tt instead of 1.24 uW. The range is taken at enable: the latch in
the analog top follows range_1k while en or ready is low and holds it while the timer runs.
Its output range_q sets the core, the comparator and the calibration logic alike, so they
always work in the same range, also after a supply ramp with en tied high. A change of
range_1k while the timer runs has no effect until en has been low (startup bench, row
`range_change`, and the logic bench).

The 1 kHz range has its own trim map, and the logic uses it while range_q is high. It also
divides ref_clk by ten for the window count, so 16 periods of 1 ms count 1600 as in the
10 kHz range, and the search, the target and the resolution are the same. A calibration takes
about ten times as long: 104 to 123 ms at the three corners in the calibrate bench, and at
most 138 ms over the cases of the logic bench (a target near code 0). The code of one range
is not the code of the other, because the two maps differ: the calibrate bench ends on codes
30, 6 and 56 at tt, ss_cold and ff_hot in the 1 kHz range against 30, 6 and 57 in the 10 kHz
range.

To choose a range, the host goes through these steps:

1. With en low, set range_1k to the range wanted. A supply ramp with en tied high takes the
   level range_1k has when ready rises.
2. Raise en. ready rises within about 22 us, and the range is then held.
3. Calibrate as above, with ref_clk running from the rise of cal until done rises, which
   takes up to about 14 ms in the 10 kHz range and 140 ms in the 1 kHz range. cal may rise
   before ready: the logic is held in reset until then, and a cal that is still high when
   the reset ends starts the calibration (logic bench, cases en_drop and late_ref_clk).
4. To change range, drop en, change range_1k, raise en and calibrate again. Dropping en resets
   the code to 32 and done to low.

## Figures

Every figure below comes from the clean-clone CI run of `signoff run signoff/slow_ebb.toml`
(`.ci/run`) at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high passives) and ff_hot (ff, 1.98 V, 85 C, low passives). Each is the worst over the
corners that the row runs at. "Extracted" means all five leaf blocks (core, comparator,
Schmitt trigger, bias and range latch) as Magic extracts them from their drawn layouts, with
capacitance only. "Alone" means one gate or switch simulated by itself.
"Model" means the real-number model with its parameters fitted at the same corner, running
with the calibration logic in Icarus.

| Figure | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| Frequency error after calibration at the three corners, code held | 0.75% | 0.23% | ff_hot | model | calibrate |
| Largest error a calibration can leave, half the largest step plus one count in 1600 | 0.75% | 0.56% | ss_cold | extracted | bank |
| Calibration time, cal rise to done | 20 ms | 13.3 ms | ss_cold | model | calibrate |
| Model against the whole circuit at code 32 | 1% | 0.015% | tt | model, extracted | agreement |
| Frequency error at the code of a search on transistors at the three corners | 0.75% | 0.15% | ff_hot | extracted | trim |
| Largest step of Cd between adjacent codes | 1% | 0.9945% | ss_cold | extracted | bank |
| Frequency change, 1.62 to 1.98 V, code held | 0.5% | 0.413% | ff_hot | extracted | supply |
| Box drift, -40 to 85 C, kit resistor coefficients | 250 ppm/C | 89.7 ppm/C | ss_cold | extracted | drift |
| Box drift as ngspice simulates it | 250 ppm/C | 409 ppm/C | ff_hot | extracted | drift |
| Period sigma over mean, 30 mismatch samples | 0.003 | 0.00063 | tt | extracted | period |
| Duty of clk_out | 48 to 52% | 49.96% | ff_hot | extracted | period |
| Duty of clk_out, 30 mismatch samples | 48 to 52% | 48.99% | tt | extracted | period |
| Cycle-to-cycle jitter, estimate from .noise | 300 ppm | 208 ppm | tt | extracted | jitter |
| Jitter estimate at 1.62 V and 85 C | 300 ppm | 262 ppm | ss, 1.62 V, 85 C | extracted | jitter |
| Periods from enable to clean oscillation | 2 | 0.22 | tt | extracted | startup |
| Periods after a 10 us or 100 us supply ramp, en tied high | 2 | 0.87 | tt | extracted | startup |
| Bias settling to 5% | 50 us | 11.9 us | ss_cold | extracted | bias |
| Supply power, oscillating, ref_clk stopped | 1.5 uW | 1.282 uW | tt | extracted | power |
| Off current of a switch on a threshold or Cd node, or of the bypass | 4 pA | 3.51 pA | ff_hot | alone | switch |
| A change of range_1k while running: wrong, short or stuck halves | 0 | 0 | every corner | extracted | startup |
| Leakage of the calibration logic | | 3.0 nW | tt | routed netlist | flow |
| Failed checks of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | RTL | logic |
| Routing violations, setup and hold slack of the logic | 0, 0 ns, 0 ns | 0, 6.14 ns, 0.094 ns | slow and fast | routed layout | flow |

The 1 kHz range has figures of its own. Rows whose bench is marked `make long` come from
`make long` on the same design, which CI leaves out to stay within its time. The two rows on
the steps of the 1 kHz map come from the fit of the extracted bank, and the others from the
same CI run.

| Figure, 1 kHz range | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| Cycle-to-cycle jitter, estimate from .noise | 300 ppm | 199.5 ppm | ff_hot | extracted | jitter |
| Duty of clk_out | 48 to 52% | 49.90% | ff_hot | extracted | period |
| Supply power, oscillating, ref_clk stopped | 0.25 uW | 0.178 uW | tt | extracted | power |
| Off current of a switch on a threshold or Cd node, or of the bypass | 4 pA | 3.51 pA | ff_hot | alone | switch |
| Frequency error after calibration at the three corners, code held | 0.75% | 0.48% | tt | model | calibrate |
| Largest error a calibration can leave, half the largest step plus one count in 1600 | 0.75% | 0.56% | every cap corner | fit of the extracted bank | trim map |
| Calibration time, cal rise to done | 200 ms | 123.4 ms | tt | model | calibrate |
| Model against the whole circuit at code 32 | 1% | 0.0097% | ff_hot | model, extracted | agreement (`make long`) |
| Frequency error at the code of a search on transistors at the three corners | 0.75% | 0.46% | tt | extracted | trim (`make long`) |
| Code the kit's Rd needs at the corners, 0 to 63 | 0 to 63 | 2.68 and 58.54 | ss_cold, ff_hot | extracted | trim (`make long`) |
| Box drift, -40 to 85 C, kit resistor coefficients | 250 ppm/C | 113.8 ppm/C | ss_cold | extracted | drift (`make long`) |
| Frequency change, 1.62 to 1.98 V, code held | 0.5% | 0.060% | tt | extracted | supply (`make long`) |
| Periods from enable to clean oscillation | 2 | 1.02 | tt | extracted | startup (`make long`) |
| Periods after a 10 us or 100 us supply ramp, en tied high | 2 | 0.99 | ss_cold | extracted | startup (`make long`) |
| A change of range_1k while running: wrong, short or stuck halves | 0 | 0 | every corner | extracted | startup (`make long`) |
| Largest step of Cd between adjacent codes of the 1 kHz map | 1% | 0.9938% | every cap corner | fit of the extracted bank | trim map |

The power row is the analog top alone. The logic adds its leakage of 3.0 nW at tt while the
reference is stopped (OpenSTA on the routed netlist with the typical library only, because
the flow's own power report mixes its corners). The raw drift row is open because ngspice
drops the body coefficients of res_xhigh_po, so the simulated Rd keeps the uncancelled
coefficient of res_high_po. The drift bench puts the kit's coefficients back, and the row
`drift_kit` holds that figure. The kit's older library gives res_xhigh_po another coefficient
and a different curve (see After a calibration: temperature). The stretch goals of 100 ppm/C
and 100 ppm are missed (89.7 ppm/C with the kit's coefficients and 409 ppm/C raw, 208 ppm).

In the 10 kHz range the trim range covers the whole spread of the kit, not only the corners above. At the
crossings of process against passives (slow transistors with low passives at -40 C, fast
transistors with high passives at 85 C, both at 1.62 and 1.98 V) and at the corners above with
their supply or temperature moved to the other end, the kit's Rd needs codes 0.02 to 62.43
in the 10 kHz range (`signoff/long/crossings.toml`, `make long`, every block extracted). At the four
crossings of process against passives the search on ngspice's Rd ends at code 0 or 63 and
misses 10 kHz by 2.1 to 2.4%, because ngspice drops the res_xhigh_po coefficient, so that
figure says nothing about a part. The 1 kHz range does not cover those four crossings: the
kit's Rd needs codes -1.08 to 63.59 there (`make long`), so a part from such a wafer would
end at code 0 or 63 up to about 1% off in the 1 kHz range. The locked corners and the other
four crossings need 2.61 to 58.55.

Every analog block is drawn, and every analog figure on this sheet comes from the blocks as
Magic extracts them from their layouts, capacitance only. The areas are the bounding boxes of
the drawn cells and, for the logic, the cells placed by the OpenROAD flow.

| Block | Size | Area |
|---|---|---|
| core (both branches, both banks and their switches) | 832.19 by 238.29 um | 198,303 um2 |
| comparator | 69.06 by 16.39 um | 1,131.5 um2 |
| Schmitt trigger and phase generator | 53.09 by 28.64 um | 1,520.1 um2 |
| bias | 86.83 by 89.79 um | 7,796 um2 |
| range latch | 11.96 by 7.62 um | 91.2 um2 |
| calibration logic | die of 119 by 119 um | 5,801 um2 of cells (818 cells) |

About half of the core is the two 1 kHz Rd extensions. The logic is on sky130_fd_sc_hd. The 1 kHz range added 148 cells and 752 um2 to the logic (670 cells and
5,049 um2 before), most of it the second trim map and its multiplexer and the rest the
divide-by-ten. The setup slack of the logic is set by the 10 ns bound that its constraints
put on the asynchronous and quasi-static inputs (cal, osc_clk, en, ready and range_q) up to
their first registers, because every path from register to register has more than 895 ns to
spare at 1 MHz.

## Curves

![Frequency against temperature](frequency_temperature.png)

![Frequency against supply](frequency_supply.png)

![Cd against trim code](cd_code.png)

![Core layout](core_layout.png)

The curves are drawn by `scripts/datasheet_plots.py` (`make plots`), which first runs the
drift and supply benches of both ranges and the bank bench at the three corners, with every
block extracted (`signoff/slow_ebb.toml` for the 10 kHz range and the 1 kHz configuration of
`make long` for the other). Those are the benches of the CI run, and the 10 kHz figures are
the same as in the table above. Each corner holds the code that a one-step estimate gives at
its own temperature, so the three curves of a range do not meet at the nominal frequency.
The supply curve shows Rd as ngspice simulates it. The temperature curve shows the shift
from the frequency at 27 C with the code held, solid with the kit's models and dashed with
the older library's coefficient, against a grey band of 0.75%.

## After a calibration: temperature

The calibration sets the code at one temperature, and the code then stays where it was set.
On a part, 10 kHz can fall anywhere between two adjacent codes, and the search keeps the code
whose count lies nearer 1600. At the temperature and supply of the calibration the frequency
is therefore off 10 kHz by at most half the largest step between adjacent codes plus one
count in 1600. The bank bench's largest step is 0.9945% (ss_cold, every block extracted), so
that bound is 0.56%. In the 1 kHz range the largest step of its map is 0.9938% (fit of the
extracted bank), and the bound is 0.56% as well. The three corners of the CI run landed
closer than that. The calibrate bench left 0.23% on the model (0.48% in the 1 kHz range),
and the search on transistors ended within 0.15% (trim bench, every block extracted). Away
from the temperature of the calibration the frequency follows the temperature curve.

Rd is res_xhigh_po and res_high_po in series in the ratio 1 to 4.8, which cancels the first
order as the kit's combined models give the coefficients (the models that signoff loads).
There the body of res_xhigh_po has a tc1 of -1.47e-3 - 5e-7 Rsheet with tnom 25 C, which is
-2.47e-3 at typical passives and -2.62e-3 at high. The kit's older ngspice library (SkyWater
sky130 model library, model sky130_fd_pr__res_xhigh_po) gives the body -1.47e-3 at every
corner, referred to 27 C, and ngspice applies it. A W=0.69 L=377.6 piece on the older library
reads 1.323, 1.191 and 1.101 Mohm at -40, 27 and 85 C. With that coefficient the string keeps
a positive coefficient, so the frequency falls as the die warms. Because ngspice drops the
body coefficients of the combined models, the drift bench scales every simulated period by
the Rd of each model set, from the same runs.

The table comes from the drift bench of the CI run, with every block extracted. Each shift is taken against the frequency at 27 C
with the code held.

| Corner | Code held | Kit models: box drift | Shift at -40 C | Shift at 85 C | Older library: box drift | Shift at -40 C | Shift at 85 C |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 30 | 61.0 ppm/C | -0.76% | -0.52% | 150.8 ppm/C | +0.38% | -1.49% |
| ss_cold process and passives, 1.62 V | 7 | 89.7 ppm/C | -1.11% | -0.30% | 142.0 ppm/C | +0.22% | -1.44% |
| ff_hot process and passives, 1.98 V | 56 | 56.1 ppm/C | -0.52% | -0.70% | 155.8 ppm/C | +0.44% | -1.51% |

In the 1 kHz range the drift bench of `make long` (the same bench with range_1k set, row
`drift_kit_1k`, every block extracted) gives a little more drift with the kit's
models and a little less with the older library's:

| Corner, 1 kHz range | Code held | Kit models: box drift | Shift at -40 C | Shift at 85 C | Older library: box drift | Shift at -40 C | Shift at 85 C |
|---|---|---|---|---|---|---|---|
| tt, 1.8 V | 30 | 75.7 ppm/C | -0.94% | -0.43% | 138.0 ppm/C | +0.20% | -1.41% |
| ss_cold process and passives, 1.62 V | 6 | 113.8 ppm/C | -1.32% | -0.19% | 126.7 ppm/C | +0.04% | -1.36% |
| ff_hot process and passives, 1.98 V | 56 | 50.7 ppm/C | -0.63% | -0.61% | 143.3 ppm/C | +0.32% | -1.41% |

The extension is the same two materials in the same ratio as the 10 kHz string, so the two
ranges move alike. With the kit's models the 1 kHz range falls 0.1 to 0.2% further at -40 C;
we have not separated which part of the loop does that.

The bench holds the code of a one-step estimate at the corner's own temperature. A
calibration at 27 C would pick a code a few steps away, and we have not run the bench at that
code. The shift changes with the code only through the part of the period that does not
scale with Cd, mainly the comparator delay.

With the kit's models the curve is flat near room temperature and bends down at both ends,
and the cold end moves most. With the older library's coefficient the frequency rises by 0.2
to 0.4% toward -40 C and falls by up to 1.51% toward 85 C. The two model sets lie 0.8 to 1.3%
apart at the ends of the range. Until silicon shows which set holds, a later temperature trim
must cover both curves.

On top of the shift comes the error left by the calibration, up to 0.56%, which leaves 0.19%
for the shift. The drift bench also gives the shift at -10 and 55 C (a run of it at the three
corners with `signoff sim`, every block extracted, which repeats the tables above to the
digit). Its steepest stretch moves the frequency by 0.91% in 30 C (older library, ff_hot, 55
to 85 C), which reaches 0.19% after about 6 C when interpolated linearly. With the kit's
models alone the steepest is 0.70% (ss_cold, -40 to -10 C), about 8 C. A host that must stay
within 0.75% should therefore calibrate again whenever the temperature has moved by about
6 C since the last calibration. In the 1 kHz range the calibration also leaves up to 0.56%,
which leaves 0.19%, and the steepest stretch is 0.89% in 30 C (older library, tt, 55 to
85 C) or 0.79% with the kit's models (ss_cold, -40 to -10 C), so there too the host should
calibrate again after about 6 C. A host that can accept 2.1% may calibrate once near 27 C,
because neither set shifts the frequency by more than 1.51% from there and the calibration
adds up to 0.56%. A calibration at one end of the range and use at the other can move the
frequency by up to 1.97% (older library, ff_hot), about 2.5% with the calibration error.
These intervals hold at the supply of the calibration. From 1.62 to 1.98 V the supply moves
the frequency by up to 0.413% in the 10 kHz range (ff_hot, supply bench of the CI run), enough
to take a part from the 0.56% bound past 0.75%, and by up to 0.060% in the 1 kHz range (tt,
`make long`). A host whose supply moves should therefore also calibrate again at the new
supply.

## Special cases

Outside the interface, the logic bench records what happens (`tb/logic.py`):

| Case | Result |
|---|---|
| cal pulse of 200 ns | missed by the synchroniser, no calibration runs, trim stays 32 (1.6% off at tt) |
| ref_clk stopped for 1 ms in the first window (tt) | the window pauses and the search ends on the best code |
| ref_clk stopped for 1 ms at 4.5 ms (ss_cold) | a restart inside an oscillator period flips a decision: the search ends on code 9 for the best 6, 2.5% off |
