# slow-ebb

slow-ebb is a 10 kHz wake-up timer IP for SKY130, with a 1 kHz range for lower power. It is
a reference-free relaxation oscillator of the capacitive-discharging kind: in each
half-period a precharged Cd moves through Rd toward a threshold of VDD/2 made by charge
sharing between two nearly equal capacitors, so the period is 2 Rd Cd ln 2 with no supply
term. At power-up it is trimmed against the host's 1 MHz reference, with no bandgap beside
it, to within 0.56% (half the largest trim step plus one count of the reference). From 1.62
to 1.98 V the supply then moves it by at most 0.413% (0.060% in the 1 kHz range). Both
figures come from the bank and supply benches with every block extracted (see Results). Over -40
to 85 C the frequency moves with the resistors' temperature coefficients, by up to about 1.1% after
one calibration at 27 C with the kit's models (1.3% in the 1 kHz range, see the datasheet). The datasheet, for an integrator, is
[doc/datasheet.md](doc/datasheet.md).

```
              en ──────────────┐
                               v
        ┌──────────────── bias (beta multiplier, start-up, ready) ──┐
        │ vbp                                           ready      │
        v                                                 │        │
   ┌──────────┐  inp,inn  ┌──────────────┐  cmp  ┌───────v──────┐  │
   │   core   │──────────>│  comparator  │──────>│ schmitt_nol  │──┴──> clk_out
   │ branches │<──────────┴──────────────┘       │ Schmitt,     │
   │ + banks  │<─── pf pfb pr prb ───────────────│ 2-phase gen. │
   └──────────┘                ^                 └──────────────┘
     ^     ^                   │ rng
     │     └─── rng, rngb ─────┴──── range_latch <── range_1k (open while en or ready is low)
     │                                    │ range_q
   bank[9:0] <── trim map <── slow_ebb_cal (rtl/): ref_clk, cal, done, trim[5:0]
```

Two mirror-image branches take turns. The falling branch (Cd precharged to VDD)
discharges through Rd toward ground, and the rising one (Cd precharged to ground)
charges toward VDD. One comparator serves both through input switches, so its offset
lengthens one half as much as it shortens the other. Rd is res_xhigh_po in series with
res_high_po in the ratio 1 to 4.8, which cancels the first-order temperature coefficient
as the kit models it. Cd is cap_mim_m3_1, a fixed part and a 10-bit binary bank with a
switch under every bank plate, driven from a 64-entry trim map that keeps every step at or
below 0.99% at the three corners.

## Trim range

The trim range has to cover the whole spread of the kit, and the worst case is not at the
locked corners. The kit's FET corner also sets the poly CD, which makes a res_high_po body
wider at ss and narrower at ff. At slow transistors with low passives the lower Rd adds to
the low passives, and at fast transistors with high passives the higher Rd adds to the high
ones. Three things make those crossings fit in 64 codes of at most 1%:

- The high_po body is W=0.69 (31 lines of 394.66 um a branch), where the CD moves a piece by
  1.6% instead of 3.4% at W=0.35.
- The fixed part of Cd is two tall plates over a column pair and six rows of the array, with
  four 16-unit plates. The MIM's dimension offset moves a tall plate 1.2% between the high
  and low cap corners on top of the area term, against 3.9% for a 16-unit plate.
- The bank has a tenth bit of half a unit, and the map is built on a fit of a scan of all
  1024 bank values on the extracted core, with a term for each pair of bits, so its steps
  sit close to the 1% limit at all three corners.

With the kit's Rd the crossings then need codes 0.51 to 62.65 in the 10 kHz range (see Results). The attempts that
led here are in `doc/failures.rst` ("Trim reach over the process spread").

## The 1 kHz range

The level range_1k selects the 1 kHz range, for a node that sleeps for seconds. Cd, the bank
and the threshold networks stay as they are, and Rd grows about ninefold: each branch's string
goes on into an extension of the same two materials (six groups of one res_xhigh_po line and
35 res_high_po lines, W=0.35, 205.8 um bodies, about 52 Mohm), which sits between the string
and the Rd switch. In the 10 kHz range a bypass switch ties the junction to the rail while
the branch is active (a two-nfet stack on the falling branch, a W=2 pfet on the rising one),
driven by the phase and the range. The comparator's tail runs from 2 of its 16 bias units and
its second stage from about half a unit in the 1 kHz range, with a 53 fF load switched onto
its first stage that stretches the delay to about 6 us, so the jitter estimate stays under
its row.

The extension's own capacitance (1.5 pF of line a branch) cannot be trimmed, and the 10 kHz
string now counts almost whole as well, so in the 1 kHz range about 1.8 pF adds to the fixed
part of Cd at tt. The bank therefore reaches about 1.95 times Cd0 (the plates of bits 5 to 9
are 10.5 um and the small plates grew by the same area), and the 1 kHz range has its own
64-entry map. It is built like the 10 kHz map from the fit of the drawn bank, with the share
of the string counted as fixed capacitance. That share comes from whole-circuit periods at
the empty and full bank at each corner (`benches/share.py`, `scripts/share_fit.py`, written to
`scripts/string_share.py` by `make bank-weights`). The 1 kHz map uses the whole bank, and it
covers the locked corners (codes 3.00 to 58.71 for the kit's Rd) but not the crossings of
process against passives, which need about 0.9 codes more at either end (open, see Results).

range_1k is taken through one latch in the analog top (`cells/range_latch.spice`), which is
transparent while en or the bias ready flag is low and holds while the timer runs. A change
while running therefore takes effect at the next enable, and a supply ramp with en tied high
picks the range up before ready rises. The latched level (range_q) is an output of the analog
top, and the calibration logic reads it, so the core and the logic always work in the same
range.

The widths, plate sizes and switch sizes that this took are in `doc/failures.rst`.

## Calibration

The calibration logic `slow_ebb_cal` (`rtl/slow_ebb_cal.sv`) runs on the host's 1 MHz
reference. A rise of the level cal starts a successive-approximation search over the six
trim bits: each trial code settles for two oscillator periods, the reference cycles over the
next 16 periods are counted, and the bit is cleared when the count is above 1600. The
neighbouring code is measured once more and the code nearer 1600 is kept, then done rises.
The logic resets asynchronously while en or the bias ready flag is low, and a new rise of
cal pulls done low at once.

In the 1 kHz range (range_q high) the logic maps trim through the second map and advances the
count once every ten reference cycles, so 16 periods of 1 ms still count 1600 and the same
register, target and saturation serve both ranges. The prescaler is cleared with the count at
the start of each window, so N reference cycles read as N/10 rounded up, and a count above
1600 means exactly N above 16000. A calibration then takes about ten times as long, 104 to
123 ms at the three corners. range_q moves only while the logic is held in reset, so it needs
no synchroniser.

Calibration is too long a record for transistors, so it runs on a real-number model of the
analog top (`model/slow_ebb_osc.sv`) in Icarus. Each half-period of the model is
tau(code) ln 2 plus the loop delay, the comparator offset lengthens one half and shortens
the other, and every crossing gets seeded Gaussian noise. `scripts/model_fit.py` takes its
parameters at each corner from block benches on the same netlists as every other bench: Cd
of each bank bit from a small-signal run of the extracted core, the time constant and its
per-code slope from one transient of the whole circuit at codes 8 and 56 split at the
comparator's input crossing (so the string capacitance and the input charge are inside
them), the loop delay and offset from the same split, and the noise from `.noise` of the
comparator and the Cd node. The agreement bench compares the model with the whole circuit
at code 32, which neither fit point holds. The model takes range_1k, latches it as the analog
top does, and holds one parameter set for each range (`+osc_params` and `+osc_params_1k`),
each fitted in the same way from the whole circuit in its range, so in the 1 kHz range the
extension's string capacitance is inside the time constant. The files for the logic bench are
`tb/params/<corner>.txt` and `tb/params/<corner>_1k.txt` (`make model-params`). Their main
terms, falling branch, as the calibrate bench of the CI run fitted them with every block extracted:

| Corner | Rd, 10 kHz | Cpar, 10 kHz | Loop delay, 10 kHz | Rd, 1 kHz | Cpar, 1 kHz | Loop delay, 1 kHz |
|---|---|---|---|---|---|---|
| tt | 7.083 Mohm | 135 fF | 0.88 us | 59.90 Mohm | 1453 fF | 8.12 us |
| ss_cold | 7.780 Mohm | 220 fF | 1.08 us | 64.97 Mohm | 1834 fF | 11.15 us |
| ff_hot | 6.291 Mohm | 71 fF | 0.75 us | 53.98 Mohm | 1080 fF | 6.24 us |

Cpar is the fixed capacitance that the fit adds to the bank's Cd, most of it the string's
share in the 1 kHz range. The bank weights are the same in both ranges.

The logic goes through the kit's stock OpenROAD flow (`flow/run.sh`, sky130hd, slow and fast
corners with a 5% derate) and routes clean in 818 cells (5,801 um2), 148 cells and 752 um2
more than before the 1 kHz range, mostly the second trim map and its multiplexer.

## The drawn core

![Core layout](doc/core_layout.png)

The core (both branches, both banks and their switches) is drawn by `layout/core.py`, a
klayout.db script that `make layout` runs into `build/gds/core.gds`. The picture is made
from that GDS by `make layout-png`. The core measures 832.19 by 238.29 um (198,303 um2), of
which the two Rd extensions beside the array take about half.

The MIM array has 34 by 8 sites of 12 um. Its outer ring is dummy plates, and the 32 inner
columns hold the Cd plates of the two branches in the order FRRF repeated, with the Cc1/Cc2
columns of both branches in the middle. Each branch's bank and fixed plates are placed in
pairs that are point-symmetric about the array centre, with the unit plates nearest the
centre and the large bits spread over the array. Most of each branch's fixed part is two
tall plates, each over a column pair and the six inner rows, placed point-symmetric too
(columns 4 to 5 and 28 to 29 for the falling branch, 6 to 7 and 26 to 27 for the rising one). Cc1 and Cc2 of a branch share two columns
and a common centroid. Top plates join a met4
spine per column and met5 straps over the array. Bottom plates of the fixed and Cc plates
run on met2 buses under their columns to a met3 bus bar. Every bank plate has its own
W=0.42 switch under it, so that an unselected plate floats with only a few fF. The two Rd
strings lie above the array as 32 straight lines each (one xhigh line and 31 high_po lines),
interdigitated line by line with a dummy line at both ends of each group. The two 1 kHz
extensions stand left and right of the array as vertical W=0.35 lines of 205.8 um, 218 lines
a side at a 0.9 um pitch (wider where the implant changes), with a dummy at each edge. Each
side holds three of each branch's six groups with falling and rising lines alternating, so
both branches see the same gradient, and the two sides mirror each other about the array's
centre line. The gate drivers of the bank, the branch switches and the bypasses sit in a
strip below the bus bar.

`signoff/core.toml` checks the core alone: zero errors in the kit's KLayout deck and in
Magic's full rules, an LVS match in netgen, the extraction, the bank bench on the core (row
`core_step`), and a planted layout fault that LVS catches.

## The other drawn blocks

The comparator, the Schmitt trigger with its phase generator, the bias and the range latch
are drawn the same way, each by its own short script in `layout/`, with the shapes that
two or more of them draw alike (a MOS row, a contact column, a tap bar, a resistor piece, a
MIM plate) in `layout/parts.py`. Every whole-circuit bench simulates all five blocks as Magic
extracts them from their drawings, capacitance only, so every analog figure in this README
and in the datasheet comes from the extracted layouts. The analog top `slow_ebb_osc` keeps
only estimated loads on the four wires between the blocks (vbp, the comparator output,
ready and the latched range).

| Block | Size | Area | Matching and placement |
|---|---|---|---|
| core | 832.19 by 238.29 um | 198,303 um2 | see above |
| comparator | 69.06 by 16.39 um | 1,131.5 um2 | lvt input pair as ABBA twice in W=2.5 fingers with a dummy at each end, in its own well on tail; mirror as a stack of four single fingers (diode, load, load, diode); the tail and second-stage W=2 L=2 units (and the 1 kHz half unit) in one row, so the range switches take whole units; the 1 kHz stage MIM beside its switch |
| schmitt_nol | 53.09 by 28.64 um | 1,520.1 um2 | the two phase decoders drawn by one function, alike; the delay line as 31 res_high_po pieces side by side with a dummy at each edge, under the logic |
| bias | 86.83 by 89.79 um | 7,796 um2 | XMN1 in the middle of the eight XMN2 units with dummies; XMP1 and XMP2 on a shared source with dummies; the resistor as 94 res_high_po pieces side by side with dummies; the start-up devices in diffusions of their own across a substrate tap column from the mirror, so their junction leakage goes to the tap and not to the resistor node; MIMs apart |
| range_latch | 11.96 by 7.62 um | 91.2 um2 | compact; the storage nodes x and rngb stay on short wires inside the channel between the vdd and vss rails, so a phase wire of the top level passes no closer than the rails |
| logic (slow_ebb_cal) | die 119 by 119 um | 5,801 um2 of cells | OpenROAD flow, `flow/` |

![Comparator layout](doc/comparator_layout.png)

![Schmitt trigger and phase generator layout](doc/schmitt_nol_layout.png)

![Bias layout](doc/bias_layout.png)

![Range latch layout](doc/range_latch_layout.png)

Each block has its own configuration (`signoff/comparator.toml`, `schmitt_nol.toml`,
`bias.toml`, `range_latch.toml`) with the three corners, zero DRC errors, an LVS match and
one row of our own on a short bench of that block alone:

| Block | Row | Limit | Worst | Where |
|---|---|---|---|---|
| comparator | comparator_delay, the longer of the falling and the rising decision at the threshold slope, in percent of the half-period | 1.5% | 1.442% | ff_hot, 1 kHz range |
| schmitt_nol | phase_gap, the shorter of the two non-overlap gaps | at least 50 ns | 71.7 ns | ff_hot |
| bias | bias_settle, unit current within 5% of its final value after a 10 us supply ramp | 15 us | 10.68 us | ss_cold |
| range_latch | latch_hold, distance of rng and rngb from mid-rail through a burst of phase edges | at least 25% of vdd | 48.17% | ss_cold |

The comparator's configuration also plants a layout fault, the mirror's gate pad dropped to
the stage track (`tests/faults/comparator_mirror_gate.patch`), which LVS catches.

## Results

The figures below come from the clean-clone CI run of each configuration on this machine and,
for the rows that CI leaves out, from one `make long` run on a clean clone of the same design.
Every row runs at the corners of the locked limits: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high passives) and ff_hot (ff, 1.98 V, 85 C, low passives). Every whole-circuit row
simulates all five leaf blocks as Magic extracts them from their drawings (capacitance only),
with the analog top's estimated loads on the wires between them. Rows on one gate or switch
simulate that device alone. Calibration rows come from the model with its parameters fitted
at the same corner. The worst corner is named.

### 10 kHz range

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| function_tt, trim search at tt | 0.75% | 0.085% | tt | extracted | met |
| function, trim search at every corner | 0.75% | 0.153% | ff_hot | extracted | met |
| trim_step, bank bench | 1.0% | 0.9945% | ss_cold | extracted | met |
| core_step, bank bench on the core alone (own row, `signoff/core.toml`) | 1.0% | 0.9945% | ss_cold | core extracted | met |
| drift, raw ngspice | 250 ppm/C | 409 ppm/C | ff_hot | extracted | open, tool |
| drift_kit, kit xhigh coefficients restored (own row) | 250 ppm/C | 89.71 ppm/C | ss_cold | extracted | met |
| supply, 1.62 to 1.98 V | 0.5% | 0.413% | ff_hot | extracted | met |
| mismatch, 30 samples at tt | 0.003 | 0.00063 | tt | extracted | met |
| duty, every corner (own row) | 48 to 52% | 49.96% | ff_hot | extracted | met |
| duty_mismatch, 30 samples at tt (own row) | 48 to 52% | 48.99% | tt, sample 21 | extracted | met |
| jitter, estimate from .noise | 300 ppm | 208 ppm | tt | extracted | met |
| jitter_hot_low_supply, at 1.62 V and 85 C (own row) | 300 ppm | 262 ppm | ss, 1.62 V, 85 C | extracted | met |
| startup, periods from enable | 2 | 0.22 | tt | extracted | met |
| startup_ramp, 10 us and 100 us ramps with en high (own row) | 2 | 0.87 | tt | extracted | met |
| bias_startup | 50 us | 11.9 us | ss_cold | bias extracted | met |
| power at tt | 1.5 uW | 1.282 uW | tt | extracted | met |
| trim_reach, code for the kit's Rd (own row) | 0 to 63 | 2.43 and 59.49 | ss_cold, ff_hot | extracted | met |
| switch_on, mid-rail gates (own row) | 1 Mohm | 477 kohm | ss_cold | gate alone | met |
| switch_off, every switch on a threshold or Cd node and the bypass (own row) | 40 pA | 3.51 pA | ff_hot | switches alone | met |
| range_change, range_1k raised while running (own row) | 0 faults | 0 | every corner | extracted | met |
| drift_stretch, jitter_stretch | 100 ppm/C, 100 ppm | 409, 208 | | extracted | stretch, missed |
| trimmed_frequency, calibration on the model at the three corners (on any part a calibration leaves at most 0.56%, half the bank bench's largest step plus one count in 1600) | 0.75% | 0.23% | ff_hot | model | met |
| calibration_time, cal rise to done | 20 ms | 13.3 ms | ss_cold | model | met |
| agreement, model against the whole circuit at code 32 | 1% | 0.015% | tt | model, extracted | met |
| logic_bench, logic_reset | 0, 0 | 0, 0 | | RTL in Icarus | met |
| flow_routed, setup_slack, hold_slack | 0, 0 ns, 0 ns | 0, 6.14 ns, 0.094 ns | slow and fast | routed logic | met |

### 1 kHz range

All of these are rows of our own. The first six run in CI (`signoff/slow_ebb.toml`); the
rest are in `signoff/long/slow_ebb_1k.toml` and `signoff/long/crossings_1k.toml`, which
`make long` runs outside CI to keep CI within its time (see `doc/ci.md`). The trim search
finds codes 29, 6 and 56 with the 1 kHz map at tt, ss_cold and ff_hot.

| Row | Limit | Worst | Where | Netlist | Run | Status |
|---|---|---|---|---|---|---|
| jitter_1k, estimate from .noise | 300 ppm | 199.5 ppm | ff_hot | extracted | CI | met |
| duty_1k | 48 to 52% | 49.90% | ff_hot | extracted | CI | met |
| power_1k at tt | 0.25 uW | 0.178 uW | tt | extracted | CI | met |
| switch_off_1k, every switch on a threshold or Cd node and the bypass | 4 pA | 3.51 pA | ff_hot | switches alone | CI | met |
| trimmed_frequency_1k, calibration on the model at the three corners (on any part a calibration leaves at most 0.56%, half the 1 kHz map's largest step plus one count in 1600) | 0.75% | 0.48% | tt | model | CI | met |
| calibration_time_1k, cal rise to done | 200 ms | 123.4 ms | tt | model | CI | met |
| function_1k, trim search at every corner | 0.75% | 0.457% | tt | extracted | `make long` | met |
| agreement_1k, model against the whole circuit at code 32 | 1% | 0.0097% | ff_hot | model, extracted | `make long` | met |
| trim_reach_1k, code for the kit's Rd | 0 to 63 | 2.68 and 58.54 | ss_cold, ff_hot | extracted | `make long` | met |
| drift_kit_1k, kit xhigh coefficients restored | 250 ppm/C | 113.8 ppm/C | ss_cold | extracted | `make long` | met |
| supply_1k, 1.62 to 1.98 V | 0.5% | 0.060% | tt | extracted | `make long` | met |
| startup_1k, periods from enable | 2 | 1.02 | tt | extracted | `make long` | met |
| startup_ramp_1k, 10 us and 100 us ramps with en high | 2 | 0.99 | ss_cold | extracted | `make long` | met |
| range_change_1k, range_1k dropped while running | 0 faults | 0 | every corner | extracted | `make long` | met |
| trim_reach_1k at the crossings (`crossings_1k.toml`) | 0 to 63 | -1.08 and 63.59 | see Crossings | extracted | `make long` | open |
| trim_step of the 1 kHz map, from the bank's fit | 1% | 0.9938% | every cap corner | bank fit of the extracted core | `tests/test_trim.py` | met |

`signoff/long/slow_ebb_1k.toml` ended in SIGNOFF PASS and `signoff/long/crossings_1k.toml` in
SIGNOFF OPEN, with its one failing row on the open list. In the 1 kHz range the calibration
on the model ends on codes 29, 6 and 56 at tt, ss_cold and ff_hot, the codes of the search
on transistors.

The core's checks in `signoff/core.toml` end in SIGNOFF PASS (DRC clean in KLayout and
Magic, LVS match, area 198,303 um2). The raw drift row stays open because ngspice drops the
body coefficients of res_xhigh_po, so the simulated Rd carries the uncancelled res_high_po
coefficient. The drift bench therefore also prints the drift with the kit's coefficients put
back, and the project's own row `drift_kit` holds that figure to the same limit. It also
prints the drift under the kit's older ngspice library, which gives res_xhigh_po another
coefficient (141 to 151 ppm/C, see the datasheet). The calibration logic adds 3.0 nW of
leakage at tt to the power row (OpenSTA on the routed netlist with the typical library).
The 10 kHz power rose from 1.127 to 1.243 uW with the extension, which swings once a period
in that range (`doc/failures.rst`, "The extension swings in the 10 kHz range"), and to
1.282 uW when the comparator's second stage went from four to six source units (`doc/failures.rst`,
"Duty 0.4 points below 50%"). The four block configurations (`comparator`, `schmitt_nol`,
`bias`, `range_latch`) end in SIGNOFF PASS like the core's.

Eight planted faults are caught. In `signoff/slow_ebb.toml`: the mid-rail pfet at minimum
length (`switch_off`, 3089 pA); the comparator drawn with 8 of its 16 tail units working,
which raises the jitter and fails `jitter_hot_low_supply` (333 ppm; it patches the drawing,
since the whole circuit simulates the extracted comparator); the two top bank bits swapped
in the core's port list, which the model's bit weights are fitted from and which fails
`trimmed_frequency` (6.4% at tt); the bit decision of the logic swapped (`logic_bench`);
range_1k and its inverse swapped at the core, so the 1 kHz range runs with the bypass of the
10 kHz range, which fails `power_1k` (0.654 uW); and the logic's divide-by-ten left out, so
the 1 kHz search counts ten times 1600, clears every bit and fails `logic_bench` (14 failed
checks). In the block configurations: a missing plate via in the core and the comparator's
mirror gate on the stage net, both caught by LVS.

The drift bench used to give 97.69 or 98.59 ppm/C at ss_cold for the same content, because
parallel decks rewrote ngspice's start-up file under each other. The file is now replaced in
one step and a deck that ran without it fails, so the figure repeats.

The frequency of both ranges against supply and temperature, from the drift and supply
benches with every block extracted (`make plots`, the same benches as CI):

![Frequency against temperature](doc/frequency_temperature.png)

![Frequency against supply](doc/frequency_supply.png)

### Crossings

`signoff/long/crossings.toml` holds the crossings of the corners, with rows of our own on the
trim bench's search, and `make long` runs it (it was part of CI until CI's cost was halved).
Its corners are the process against the passives (ss transistors with low passives at -40 C,
ff transistors with high passives at 85 C, each at 1.62 and 1.98 V) and the locked corners
with their supply or temperature moved to the other end. `signoff/long/crossings_1k.toml`
runs the same search with range_1k set. The figures are from the `make long` run on a clean
clone of this design, with every block extracted.

| Crossing | 10 kHz: kit's code (trim_reach, 0 to 63) | Code found | Error of the search | 1 kHz: kit's code (trim_reach_1k) |
|---|---|---|---|---|
| ss, low passives, 1.62 V, -40 C | 62.26 | 63 | 2.20% (open, tool) | 63.59 (open) |
| ss, low passives, 1.98 V, -40 C | 62.43 | 63 | 2.37% (open, tool) | 63.52 (open) |
| ff, high passives, 1.62 V, 85 C | 0.02 | 0 | 2.44% (open, tool) | -1.07 (open) |
| ff, high passives, 1.98 V, 85 C | 0.38 | 0 | 2.11% (open, tool) | -1.08 (open) |
| ss_cold at 1.98 V | 2.54 | 6 | 0.05% | 2.61 |
| ff_hot at 1.62 V | 59.03 | 57 | 0.26% | 58.55 |
| ss_cold at 85 C | 2.98 | 0 | 0.19% | 3.95 |
| ff_hot at -40 C | 59.88 | 63 | 0.09% | 58.53 |

In the 10 kHz range every crossing lies inside the range with the kit's Rd, and the locked
corners keep 2.43 and 3.51 codes from its ends. Fast transistors with high passives at 85 C
and 1.62 V need code 0.02, at the bottom end with almost nothing to spare. The map spans a Cd ratio of 1.7916 at tt
(`benches/trim_map.spice`). At the four process-against-passives crossings the search on
ngspice's Rd still ends at code 0 or 63, because ngspice drops the res_xhigh_po coefficient,
which moves Rd by about 2.7% between 27 C and -40 C or 85 C. That row stays open with its tool
reason in `signoff/pending`. In the 1 kHz range the same four crossings need up to 1.1 codes
past either end: the map already spans the whole bank (1.771 at tt), because the string's
share of the period is capacitance the bank cannot trim. The three attempts and why a bigger
bank alone does not close it are in `doc/failures.rst` ("1 kHz trim reach at the crossings");
the row stays open. The shortest benches of every block, in both ranges where a row has the
range set, were also run at the same crossings outside CI (`make crossings`,
`doc/crossings.md`, 33 minutes on 8 cores beside `make long`). Every row is met there but the
10 kHz function rows at the four process-against-passives crossings, for the reason above.
The thinnest margins are the supply row (0.413% at ff_hot with 1.62 V, the locked corner's
own figure), the jitter estimate (262 ppm at ss with high passives, 1.62 V, 85 C; 251 ppm in
the 1 kHz range at ff_hot with 1.62 V) and the bank step (0.9955% at ss_cold with 85 C).

CI's cost is measured on a clean clone, as CI runs it, by `scripts/ci_cost.py`, and
`doc/ci.md` holds the tables per bench and per run with the records they come from. The
clean-clone CI run of this design (c526815, with only documents changed since; the tests,
the five drawn blocks, every configuration whole and the list of open items) took 847 s of
wall time and 5,064 s of CPU on 8 cores, 126 times the CPU of the reference run
(`tools/speed-ref` of the shared tool set, 40.2 s here, the median of ten idle runs that
ranged from 31.6 to 42.7 s). A run of the same circuit one commit earlier (eab2126, with the
range-change run one cycle shorter) took 983 s and 6,061 s, which is this machine's own
spread. Four later clean-clone runs, after documents and refactors of the layout scripts that
leave every GDS the same, gave the same figures row for row. The one of 47ee05d passed in
1,387 s and 8,278 s, with the reference run at 57.8, 50.6 and 46.9 s just after it (143 to
176 reference runs). The one of 48fc86e, with the shared tool set beside the clone, passed
in 1,202 s and 7,213 s, with the reference run at 35.7, 41.9 and 34.7 s just after it (172 to
208 reference runs), so this machine's speed also moves within a run. Two more, of e0a7e90
and 9ebe740, after changes to the documents and to the CI cost script only, passed in 822 s
and 4,980 s and in 832 s and 5,004 s. The reference run gave 32.1 to 40.5 s and 31.9 to
33.7 s just after them (123 to 157 reference runs), and the second is recorded in
`doc/ci.md`. With only the core drawn, CI took 724 s and 4,425 s (110 reference runs), and before
CI's cost was cut 1,567 s and 9,831 s (244.5). Every bench's time-out is at least six times
its longest run here. `make long` took 1,826 s of wall time and 6,437 s of CPU on a clean clone, with `make
crossings` and `make plots` running beside it.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command, whose last
line is the verdict), ngspice 45, Magic, netgen, KLayout with its Python module (found
through `$PYTHON_EXE`), Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts in
`$FLOW_HOME`, the sky130A PDK under `$PDK_ROOT`, GNU make and Python 3 (pytest, matplotlib and pillow
come from `requirements.txt`). Only a run that ends in `SIGNOFF PASS` is signed off. The run
of `signoff/slow_ebb.toml` ends in `SIGNOFF OPEN`, because the raw drift row is open with
its tool reason in `signoff/pending`. Of the configurations that `make long` runs,
`signoff/long/crossings.toml` ends in `SIGNOFF OPEN` with its search row open for a tool
reason, and `signoff/long/crossings_1k.toml` with its open reach row.

Two commands do all set-up on a fresh machine, one for the main job and one for the tests:

```
make sim      # draws the blocks, then runs the whole circuit at tt with every block extracted: the trim search through the trim map
make check    # the Python tests (pytest in a local virtual environment)
```

`make signoff` runs every configuration of CI whole, and `make long` the rows of our own that
CI leaves out: the longest rows of the 1 kHz range and the crossings of both ranges
(`signoff/long/`, about 20 to 30 minutes; see Results). `make logic` runs the logic bench and reset
test, `make flow` the OpenROAD flow of the logic, `make model-params` refits the model at the
three corners in both ranges for the logic bench (`tb/params/`), and `make plots` runs the drift, supply
and bank benches of both ranges at the three corners one at a time and redraws the datasheet
curves from them (about 50 minutes beside `make long` and `make crossings`). `make crossings` runs the shortest benches at
the crossings of the corners (see `doc/crossings.md`), `make layout-png` redraws the pictures
of the drawn blocks, and `make bank-weights` scans every bank value of the extracted core at the
three corners, refits the bank and regenerates the trim map. `.ci/run` is what CI runs: the tests, the
drawn blocks, every configuration in `signoff/` whole and the list of open items.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | High runs the oscillator. Low powers down bias and comparator, holds both branches precharged and resets the logic |
| ref_clk | input | 1 MHz reference, running from the rise of cal until done rises |
| cal | input | Calibrate request, a level held until done rises |
| range_1k | input | Range, a level: low for 10 kHz, high for 1 kHz. It is latched while the timer runs, so a change takes effect at the next enable, and each range is calibrated after its own enable |
| clk_out | output | 10 kHz or 1 kHz clock, 50% duty, high during the falling half, load 20 fF |
| done | output | High once a calibration has finished |
| trim[5:0] | output | Trim code, 32 after reset |

Inside, the analog top `slow_ebb_osc` takes the bank code b0 to b9 from the logic's trim
map and gives the logic its clock, the bias ready flag and the latched range (range_q).

To choose a range, the host sets range_1k while en is low, raises en and calibrates. To change
range it drops en, changes range_1k, raises en and calibrates again, because the code of one
range is not the code of the other and dropping en returns trim to 32. A calibration takes
up to about 14 ms in the 10 kHz range and 140 ms in the 1 kHz range, with ref_clk running
throughout. The datasheet gives the whole sequence.

The comparator and the phase generator are enabled by ready, so both branches stay
precharged and the comparator output is held high until the bias has settled. The first
half after enable is then a full falling half, also when the supply ramps with en tied
high.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE block a file: branches, trim_bank, comparator, schmitt_nol, bias, range_latch, core and the analog top slow_ebb_osc |
| layout/ | One klayout.db script a drawn block (`core.py`, `comparator.py`, `schmitt_nol.py`, `bias.py`, `range_latch.py`) and `parts.py`, the shapes they draw alike |
| benches/ | ngspice decks and the command benches (trim search, also at the crossings, drift, calibrate, agreement) |
| model/ | Real-number SystemVerilog model of the analog top |
| rtl/ | Calibration logic and its generated trim map include |
| tb/ | Logic bench, reset test and the harnesses of the calibrate and agreement benches, with fitted model parameters |
| flow/ | The OpenROAD flow of the logic and its report |
| scripts/ | Measurement code, the model fit, the kit's Rd replica, the trim map generator and the bank fit, the deck post-processing, the crossings runner, the pictures and the cost of a CI run |
| signoff/ | The configurations (`slow_ebb.toml`, one for each drawn block, and in `long/` the rows that `make long` runs, the crossings among them), the locked limits copy and the open items |
| tests/ | pytest, with its inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | Datasheet and its curves, design review table, design failure notes, crossings record, the cost of CI (`ci.md`, with its records in `ci/`) and the pictures of the drawn blocks |

The trim map in `benches/trim_map.spice` and its include `rtl/slow_ebb_trim_map.svh` are
generated by `scripts/trim_map.py` (`make trim-map`) from the bank's fit in
`scripts/bank_weights.py`, which `scripts/bank_fit.py` generates from scans of every bank
value on the extracted core (`benches/bank_scan.sp`, `make bank-weights`). The 1 kHz map's
share of the string in Cd comes from whole-oscillator periods of the same target, last run
while the other blocks were schematics; the map was not regenerated after they were drawn,
and the search rows above hold with it. The model parameters in `tb/params/` are generated by
`scripts/model_fit.py` through `make model-params`. A test fails when the committed trim map or its
include differs from the generator's output. The model parameters need simulations, so
`tests/test_model_params.py` compares their bank weights and Cd0 with the fit of the drawn bank
instead (3%).
