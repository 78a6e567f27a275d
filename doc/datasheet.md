# slow-ebb datasheet

slow-ebb is a 10 kHz wake-up timer for SKY130 that needs no bandgap and no crystal. A
relaxation oscillator of the capacitive-discharging kind runs from the supply, and a small
block of calibration logic trims it once against the host's 1 MHz reference. After that the
reference can stop, and the clock holds within 0.75% of 10 kHz from 1.62 to 1.98 V and -40
to 85 C at the code it was given.

In each half-period a capacitor Cd, precharged to one rail, moves through a resistor Rd
toward a threshold of VDD/2. The threshold is made by sharing charge between two equal
capacitors, one precharged to each rail, so the half-period is Rd Cd ln 2 and VDD drops out.
Two mirror-image branches take turns, one falling toward ground and one rising toward VDD,
and one comparator serves both. Its offset therefore lengthens one half as much as it
shortens the other, and the period keeps only the comparator's delay. Rd is res_xhigh_po in
series with res_high_po in the ratio that cancels their first-order temperature
coefficients, and Cd is cap_mim_m3_1 with a 9-bit binary bank behind a 64-entry trim map.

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
   │   │            ^ b0..b8                                  │
   └───┼────────────┼─────────────────────────────────────────┘
       │ ready      │ bank[8:0]               clk_out as osc_clk
       v            │                                   │
   ┌────────────────┴──── slow_ebb_cal (SystemVerilog) ─v─────┐
   │  reset while en or ready is low, synchronisers,          │<── ref_clk
   │  window counter over 16 periods,                         │<── cal
   │  successive approximation, trim map                      │──> done, trim[5:0]
   └──────────────────────────────────────────────────────────┘
```

The analog top `slow_ebb_osc` (`cells/slow_ebb_osc.spice`) holds the core (both branches and
their trim banks, drawn by `layout/core.py`), the comparator, the Schmitt trigger with the
non-overlapping phase generator, and the bias with its ready flag. The calibration logic
`slow_ebb_cal` (`rtl/slow_ebb_cal.sv`) runs on ref_clk and drives the bank of the analog top
through the trim map. The integrator connects the two as drawn: clk_out to osc_clk, ready to
ready, bank to b0 to b8, and en to both.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | High runs the oscillator. Low powers down bias and comparator, holds both branches precharged and resets the logic |
| ref_clk | input | 1 MHz reference. It must run from the calibrate request until done rises, and may stop otherwise |
| cal | input | Calibrate request, a level, raised while ref_clk runs and held until done rises |
| clk_out | output | 10 kHz clock, 50% duty, high during the falling half, load 20 fF |
| done | output | High once a calibration has finished. Low during reset and from the rise of cal until that calibration ends |
| trim[5:0] | output | Trim code, 32 after reset |

Inside, bank[8:0] carries the trim map of trim to the analog top, and ready tells the logic
that the bias has settled.

## Power-up and calibration

The logic is held in reset while en or ready is low, with trim at 32 and done low. This
holds also when the supply ramps with en tied high, because ready stays low until the bias
has settled. ready rises 14 to 23 us after en (the calibrate bench's fit at the three
corners), and the oscillator starts at once with a full falling half, at code 32, between 8.0 and
12.5 kHz over the three corners (model).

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
which is 10.3 to 11.4 ms at the three corners in the calibrate bench and at most 13.7 ms
over the cases of the logic bench (a target near code 0). Dropping en, or a loss of ready,
resets the logic at once, so the host must calibrate again after every enable.

A new rise of cal during a calibration starts the search again from code 32. A rise after
done pulls done low at once, and done stays low until the new calibration has finished, so
the host never reads the done of an earlier calibration.

## Figures

Every figure below comes from the clean-clone CI run of `signoff run signoff/slow_ebb.toml`
(`.ci/run`) at the corners of the specification: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, high passives) and ff_hot (ff, 1.98 V, 85 C, low passives). Each is the worst over the
corners that the row runs at. "Extracted" means the core as Magic extracts it from the drawn
layout, with capacitance only, and the comparator, Schmitt trigger and bias as schematics.
"Model" means the real-number model with its parameters fitted at the same corner, running
with the calibration logic in Icarus.

| Figure | Limit | Worst | Corner | Source | Bench |
|---|---|---|---|---|---|
| Frequency error after calibration, code held | 0.75% | 0.38% | ss_cold | model | calibrate |
| Calibration time, cal rise to done | 20 ms | 11.4 ms | ss_cold | model | calibrate |
| Model against the whole circuit at code 32 | 1% | 0.018% | ff_hot | model, extracted | agreement |
| Frequency error at the code of a search on transistors | 0.75% | 0.34% | ss_cold | extracted | trim |
| Largest step of Cd between adjacent codes | 1% | 0.966% | ff_hot | extracted | bank |
| Frequency change, 1.62 to 1.98 V, code held | 0.5% | 0.124% | ff_hot | extracted | supply |
| Box drift, -40 to 85 C, kit resistor coefficients | 250 ppm/C | 97.7 ppm/C | ss_cold | extracted | drift |
| Box drift as ngspice simulates it | 250 ppm/C | 401 ppm/C | ff_hot | extracted | drift |
| Period sigma over mean, 30 mismatch samples | 0.003 | 0.00075 | tt | extracted | period |
| Duty of clk_out | 48 to 52% | 49.51% | ff_hot | extracted | period |
| Duty of clk_out, 30 mismatch samples | 48 to 52% | 48.54% | tt | extracted | period |
| Cycle-to-cycle jitter, estimate from .noise | 300 ppm | 220 ppm | ss_cold | extracted | jitter |
| Jitter estimate at 1.62 V and 85 C | 300 ppm | 270 ppm | ss, 1.62 V, 85 C | extracted | jitter |
| Periods from enable to clean oscillation | 2 | 0.23 | tt | extracted | startup |
| Periods after a 10 us or 100 us supply ramp, en tied high | 2 | 0.81 | tt | extracted | startup |
| Bias settling to 5% | 50 us | 11.6 us | ss_cold | schematic | bias |
| Supply power, oscillating, ref_clk stopped | 1.5 uW | 1.107 uW | tt | extracted | power |
| Leakage of the calibration logic | | 2.6 nW | tt | routed netlist | flow |
| Failed checks of the logic bench, unknown outputs after reset | 0, 0 | 0, 0 | | RTL | logic |
| Routing violations, setup and hold slack of the logic | 0, 0 ns, 0 ns | 0, 8.60 ns, 0.091 ns | slow and fast | routed layout | flow |

The power row is the analog top alone. The logic adds its leakage of 2.6 nW at tt while the
reference is stopped (OpenSTA on the routed netlist with the typical library only, because
the flow's own power report mixes its corners). The raw drift row is open because ngspice
drops the body coefficients of res_xhigh_po, so the simulated Rd keeps the uncancelled
coefficient of res_high_po. The drift bench puts the kit's coefficients back, and that figure
is the one to design with. The stretch goals of 100 ppm/C and 100 ppm are missed (97.7 ppm/C
with the kit's coefficients and 401 ppm/C raw, 220 ppm).

The logic occupies 4,954 um2 of cells (649 cells, 64 flip-flops) on sky130_fd_sc_hd in a die
of 110 by 110 um, and the drawn core 75,959 um2 (427 by 178 um). The setup slack of the logic is
set by the 10 ns bound that its constraints put on the asynchronous inputs (cal, osc_clk, en
and ready) up to their first registers, because every path from register to register has
more than 895 ns to spare at 1 MHz.

## Curves

![Frequency against temperature](frequency_temperature.png)

![Frequency against supply](frequency_supply.png)

![Cd against trim code](cd_code.png)

![Core layout](core_layout.png)

The curves are drawn by `scripts/datasheet_plots.py` (`make plots`) from the drift, supply
and bank benches of the CI run above, with the extracted core. The supply curve shows Rd as
ngspice simulates it, while the temperature curve has the kit's coefficients of res_xhigh_po
put back. Each corner holds the code that a one-step estimate gives at its own temperature,
so the three curves do not meet at 10 kHz.

## After a calibration: temperature

The specification's 0.75% holds where the calibration is made. Over temperature the code
stays where it was set, so the frequency follows the temperature curve. With the code set
at 27 C, the drift bench's periods with the kit's resistor coefficients give these shifts:

| Corner | Shift at -40 C | Shift at 85 C |
|---|---|---|
| tt, 1.8 V | -0.80% | -0.45% |
| ss_cold process and passives, 1.62 V | -1.17% | -0.19% |
| ff_hot process and passives, 1.98 V | -0.52% | -0.67% |

The curve is flat near room temperature and bends down at both ends, and the cold end
moves most. On top of the shift comes the error left by the calibration, up to 0.38% (the
calibrate bench). A host that must stay within 0.75% should therefore calibrate again once
the temperature has moved by about 30 C from the last calibration, and whenever it falls
below 0 C after a calibration near room temperature, because the ss_cold curve is already
0.45% low at -10 C. A host that can accept 2% may calibrate once at power-up. Supply moves the
frequency by at most 0.124% over the whole range, so it needs no recalibration.

## Special cases

Outside the interface, the logic bench records what happens (`tb/logic.py`):

| Case | Result |
|---|---|
| cal pulse of 200 ns | missed by the synchroniser, no calibration runs, trim stays 32 (1.2% off at tt) |
| ref_clk stopped for 1 ms in the first window (tt) | the window pauses and the search ends on the best code |
| ref_clk stopped for 1 ms at 4.5 ms (ss_cold) | the restart lands inside an oscillator period and one decision flips, so the result is code 9 for the best 6, 2.1% off |
