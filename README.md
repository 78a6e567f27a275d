# slow-ebb

slow-ebb is a 10 kHz wake-up timer IP for SKY130. It is a reference-free relaxation
oscillator of the capacitive-discharging kind: in each half-period a precharged Cd moves
through Rd toward a threshold of VDD/2 made by charge sharing between two equal
capacitors, so the period is 2 Rd Cd ln 2 with no supply term. At power-up it is trimmed
against the host's 1 MHz reference and then holds 0.75% from 1.62 to 1.98 V and -40 to
85 C, with no bandgap beside it.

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
   └──────────┘                                  └──────────────┘
        ^
   bank[8:0] <── trim map <── trim[5:0] (calibration logic, not built yet)
```

Two mirror-image branches take turns. The falling branch (Cd precharged to VDD)
discharges through Rd toward ground, and the rising one (Cd precharged to ground)
charges toward VDD. One comparator serves both through input switches, so its offset
lengthens one half as much as it shortens the other. Rd is res_xhigh_po in series with
res_high_po in the ratio 1 to 4.8, which cancels the first-order temperature coefficient
as the kit models it. Cd is cap_mim_m3_1 with a 9-bit binary bank, driven from a 64-entry
trim map that keeps every step at or below 0.97% over the three cap corners.

## Results

Every figure below is from the schematic (no layout is drawn yet), simulated in ngspice
45 by `signoff run signoff/slow_ebb.toml` at the corners of the locked limits: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, high passives) and ff_hot (ff, 1.98 V, 85 C, low
passives). The worst corner is named.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| function_tt, trim search at tt | 0.75% | 0.22% | tt (code 31) | met |
| function, trim search at every corner | 0.75% | 0.22% | tt | met |
| trim_step, bank bench | 1.0% | 0.955% | ss_cold | met |
| drift, raw ngspice | 250 ppm/C | 398 ppm/C | ff_hot | open, tool |
| drift_kit, kit xhigh coefficients restored (own row) | 250 ppm/C | 95 ppm/C | ss_cold | met |
| supply, 1.62 to 1.98 V | 0.5% | 0.105% | ff_hot | met |
| mismatch, 30 samples at tt | 0.003 | 0.00064 | tt | met |
| jitter, estimate from .noise | 300 ppm | 220 ppm | ss_cold | met |
| jitter_hot_low_supply, at 1.62 V and 85 C (own row) | 300 ppm | 270 ppm | ss, 1.62 V, 85 C | met |
| startup, periods from enable | 2 | 0.23 | tt | met |
| startup_ramp, 10 us and 100 us ramps with en high (own row) | 2 | 0.80 | tt | met |
| bias_startup | 50 us | 11.6 us | ss_cold | met |
| power at tt | 1.5 uW | 1.10 uW | tt | met |
| trim_reach, code for the kit's Rd (own row) | 0 to 63 | 2.5 and 60.5 | ss_cold, ff_hot | met |
| switch_on, mid-rail gates (own row) | 1 Mohm | 425 kohm | ss_cold | met |
| switch_off, mid-rail gates (own row) | 40 pA | 5.3 pA | ff_hot | met |
| drift_stretch, jitter_stretch | 100 ppm/C, 100 ppm | 398, 220 | | stretch, missed |

The shortest benches were also run outside CI at the crossings of the corners (`make
crossings`, results in `doc/crossings.md`), where every binding row is met. The jitter at
1.62 V and 85 C missed there with earlier comparators, so it is now a row of its own.
At ff and -40 C the simulated search ends at code 63 (0.70% from 10 kHz), because the
Rd that ngspice simulates lacks the xhigh coefficient that raises it when cold. With the
kit's coefficients that corner needs code 60.8.

The rows of the model, the calibration logic and its flow have no bench yet, and stand
in `signoff/pending` with every other open item. The raw drift row is open because
ngspice drops the body coefficients of res_xhigh_po, so the simulated Rd carries the
uncancelled res_high_po coefficient. The drift bench therefore also prints the drift
with the kit's coefficients put back, and the project's own row `drift_kit` holds that
figure to the same limit. The CI run on a clean clone (tests and the whole sign-off)
took 2 min 48 s on 8 cores.

## Using it

The project needs these tools on the machine: `signoff` (the sign-off command, whose last
line is the verdict), ngspice 45, the sky130A PDK under `$PDK_ROOT`, GNU make and
Python 3. Only a run that ends in `SIGNOFF PASS` is signed off. Today's runs end in
`SIGNOFF OPEN`, because the items in `signoff/pending` are not built yet.

Two commands do all set-up on a fresh machine:

```
make sim      # the whole circuit on transistors at tt: the trim search through the trim map
make check    # the Python tests (pytest in a local virtual environment)
```

`make signoff` runs the whole sign-off, and `make crossings` runs the shortest benches at
the crossings of the corners (see `doc/crossings.md`). `.ci/run` is what CI runs: the
tests, the whole sign-off and the list of open items.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| en | input | High runs the oscillator. Low powers down bias and comparator and holds both branches precharged |
| b0 to b8 | input | Bank code, from the trim map (`benches/trim_map.spice`) |
| clk_out | output | 10 kHz clock, 50% duty, high during the falling half, load 20 fF |
| ready | output | Bias ready flag. Low while en is low and until the bias has settled |

The comparator and the phase generator are enabled by ready, so both branches stay
precharged and the comparator output is held high until the bias has settled. The first
half after enable is then a full falling half, also when the supply ramps with en tied
high.

## Layout of the project

| Folder | Contents |
|---|---|
| cells/ | One SPICE block a file: branches, trim_bank, comparator, schmitt_nol, bias, core and the analog top slow_ebb_osc |
| benches/ | ngspice decks and the command benches (trim search and drift) |
| scripts/ | Measurement code, the trim map generator and the deck post-processing |
| signoff/ | The sign-off configuration, the locked limits copy and the open items |
| tests/ | pytest, with planted faults in tests/faults/ |
| doc/ | Design review table and design failure notes |

The trim map in `benches/trim_map.spice` is generated by `scripts/trim_map.py` (`make
trim-map`); a test fails when the committed table differs from the generator's output.
