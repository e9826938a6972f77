# palm-phase

palm-phase is a fully differential first-order all-pass phase cell for IHP SG13G2, tuned by a bias current. It sits ahead of the demodulators in sensor readout chips and shifts the phase of a differential signal by -90 degrees at

    f0 = 2*IB / (2*pi*VT*C),   C = 5 pF per half,   IB = (code+1)*Iref/8

so with the 2.0 uA reference the eight codes place the ideal f0 from 0.62 to 4.9 MHz at 27 C, and the cell's own -90 degree point lies 8 to 10% below it (the f0 ratio in Results). Each half is a current-controlled current conveyor (CCCII+) whose x-terminal resistance Rx = VT/(2*IB) sets the pole, inside the loop of a fully differential folded-cascode difference amplifier, after "Dual-Output All-Pass Filter Employing Fully-Differential Operational Amplifier and Current-Controlled Current Conveyor" (Biolkova, Kolka, Biolek), Section 2. The outputs have low impedance and follow the input common mode, so cells can be cascaded. Power-down with a fast wake serves duty-cycled chains, and a test mode lets a tester read the offset and the bias current at the ATB pad.

This is the third release. Every block is hand-written SPICE on the kit's devices, and the core's conveyor pair, op-amp and capacitor pair are drawn with the kit's PCells by short scripts, clean in DRC and LVS. Every row of the sign-off runs on their extracted netlists. A real-number SystemVerilog model of the cell (model/) takes its parameters from block simulations at each corner and is held to the transistors on f0. The test-mode controller tmctl (rtl/) unlocks the input-short and bias-monitor states from a serial port; the offset and bias-monitor benches enter those states through it, co-simulated in Icarus, and it goes through the stock OpenROAD flow on the kit's standard cells (flow/). The datasheet (doc/datasheet.md) is written as a user guide.

## Block diagram

```
             code[2:0], pd, tm_short, atb_en, atb_sel[1:0]   (dvdd logic)
                              |
                       8 x lvlup <--- dvddok (forces pd and test controls safe without dvdd)
                              |
  iref --> biasdac -- ibp, ibn (IB to each conveyor), ibs (IB to the servo), ibop, ibsv, ibmon
                              |
  inp, inn --> inshort --> +------------------- palm_core --------------------+
                           |  cccii P: y=inp  x=outp  z=sump   C: sump-outn   |
                           |  cccii N: y=inn  x=outn  z=sumn   C: sumn-outp   |
                           |  opamp: pair S on inp/inn, pair F on sump/sumn,  |--> outp, outn
                           |         CMFB senses outp/outn                    |
                           |  dcservo: vod - vid at DC -> trim of both stacks |
                           +--------------------------------------------------+
                                   outp, outn, ibmon --> atbmux --> atb
```

## Results

The figures below come from one CI run (`.ci/run` on a clean clone, which calls `make test`, so `signoff run` on signoff/palm_phase.toml and on the three drawn cells' configurations) of the netlists and benches of commit 8c8482a; the commit after it brings only the README and the datasheet up to date with that run. Every whole-cell figure is simulated with the extracted netlists of the drawn conveyor pair, op-amp and capacitor pair (Magic, capacitance only) and the schematics of the other blocks, with estimated wire loads between the blocks; the table says "extracted core" for these. signoff's own table calls them "met on the schematic", because palm_phase itself is not drawn. Corners: tt (3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, wcs passives and HBT) and fast_hot (ff, 3.6 V, 85 C, bcs).

| row | limit | tt | slow_cold | fast_hot | from |
|---|---|---|---|---|---|
| f0 ratio at code 3 | 0.80 to 1.05 | 0.909 | 0.916 | 0.897 | extracted core |
| f0 ratio, each of the eight codes | 0.80 to 1.05 | 0.897 to 0.918 | | | extracted core |
| magnitude error, f0/20 to 3*f0, code 3 | at most 1 dB | 0.55 dB | 0.58 dB | 0.48 dB | extracted core |
| magnitude error, codes 0 / 7 (project rows) | at most 1 dB | 0.46 / 0.65 dB | 0.48 / 0.68 dB | 0.39 / 0.58 dB | extracted core |
| magnitude error, code 3, 30 mismatch samples (project row) | at most 1 dB | | 0.55 to 0.61 dB | | extracted core |
| THD, top code, 10 mV peak at f0 | at most 1.5% | 0.24% | 0.26% | 0.37% | extracted core |
| wake-up to 0.5 dB and 3 degrees | at most 5 us | | 3.29 us | | extracted core |
| power-down current | at most 0.3 uA | | | 0.033 uA | extracted core |
| offset, mean and 3 sigma of 30 samples, code 3, test mode entered through tmctl | within 15 mV | -4.14 to +3.44 mV | | | extracted core, tmctl in Icarus |
| offset, mean and 3 sigma of 30 samples, codes 0 and 7 (project rows) | within 15 mV | -4.14 to +3.45 mV, -4.14 to +3.44 mV | | | extracted core |
| supply current, top code | at most 2.5 mA | 1.84 mA | | | extracted core |
| largest HBT Vce, ramp, power-down and signal | at most 1.5 V | 1.29 V | 1.24 V | 1.36 V | extracted core |
| HBT Vce in steady state (project rows) | 0.4 to 1.2 V | 0.61 to 0.71 V | 0.41 to 0.77 V | 0.55 to 0.92 V | schematic conveyor (cccii bench) |
| phase at 2*IB/(2*pi*VT*C) after a supply ramp | -102.6 to -87.3 deg | -96.3 deg | -95.9 deg | -96.8 deg | extracted core |
| differential loop margin, codes 0 and 7 | at least 55 deg | 74.1 deg | 73.3 deg | 75.5 deg | extracted core |
| common-mode loop margin | at least 45 deg | 74.8 deg | 65.1 deg | 82.9 deg | extracted core |
| servo loop margin | at least 45 deg | 88.2 deg | 88.4 deg | 87.9 deg | extracted core |
| bad starts: a plain start, each summing node forced low and high, a supply ramp | 0 | 0 of 6 | 0 of 6 | 0 of 6 | extracted core |
| bad starts: each summing node guessed low and high, 30 samples (project row) | 0 | 0 of 150 | | | extracted core |
| DC of vod 10 us after the first wake (project row) | within 5 mV | -73.9 mV | -61.5 mV | -89.3 mV | extracted core; unmet, pending |
| bias-monitor error, monitor entered through tmctl (stretch) | at most 3% | 0.068% | 0.037% | 0.25% | extracted core, tmctl in Icarus |
| model f0 against the transistors, worst of the eight codes | at most 3% | 1.53% | 1.73% | 1.60% | model and extracted core |
| tmctl bench failures around the model | 0 | 0 of 50 checks | | | RTL and model, Icarus |
| tmctl outputs unknown after reset | 0 | 0 | | | RTL, Icarus |
| routing, DRC and antenna violations of the routed tmctl | 0 | 0 | | | routed tmctl |
| worst setup and hold slack, slow and fast Liberty, 5% derate | at least 0 ns | 8.81 and 0.112 ns | | | routed tmctl |
| offset drift over a 10 ms power-down, per second (stretch) | within 15 mV/s | | | -0.070 mV/s | extracted core |
| f0 over temperature, PTAT reference (stretch) | at most 5% | 8.1% (-20 C), 9.1% (27 C), 10.4% (85 C) | | | extracted core; unmet, pending |
| f0 ratio, 3 sigma of 30 samples (stretch) | 0.80 to 1.05 | 0.870 to 0.956 | | | extracted core |

The drawn cells alone, each in its own configuration of kind analog, from the same CI run:

| cell | size | wiring | row | tt | slow_cold | fast_hot |
|---|---|---|---|---|---|---|
| cpair (signoff/cpair.toml) | 139 x 95 um | 187 fF | each half 4.45 to 5.55 pF, match within 0.1% | 5.007 pF, 0.0% | 5.504 pF, 0.0% | 4.510 pF, 0.0% |
| cccii_pair (signoff/cccii_pair.toml) | 132 x 51 um | 471 fF | f0 factor of each half 0.90 to 1.0 | 0.955 | 0.958 | 0.947 |
| opamp (signoff/opamp.toml) | 142 x 171 um | 2324 fF | GBW at least 250 MHz | 285 MHz | 304 MHz | 261 MHz |

`make errterms` at tt puts the conveyor's own figures (alpha 0.982, beta 0.999, R'x/Rx 1.028, Rp 462 MOhm, Cp 2.3 fF, from the conveyor bench on the schematic conveyor) through Eq. (10), (13) and (15) of the reference paper and shares out the f0 deficit. alpha takes 1.75% of the ideal f0, R'x over Rx 2.76% and the paper's gain terms 0.07%, which predicts an f0 ratio of 0.955. The whole cell reads 0.909 in the same run, so the rest of the cell (the op-amp's phase lag, the z-mirror pole and the wiring) takes another 4.82%. The high-frequency gain reads 1.066 at 3*f0 against 1.0005 from the paper's terms.

The crossing corners (`make crossings`, doc/crossings.md) and the start-up sweep over every corner (`make startup-sweep`, doc/startup_sweep.md) are recorded outside CI.

## Layout

The three drawn cells come from layout/cpair.py, layout/cccii_pair.py and layout/opamp.py (`make layout`), which place the kit's PCells and the npn13G2 of sg13g2_pr.gds and wire them by hand. The capacitor pair puts four 1.25 pF units of each half in a common centroid, the conveyor pair mirrors one half onto the other with the loop HBTs in the order Q5 Q1 Q2 Q3 Q4 and the z mirrors between dummies, and the op-amp interleaves pairs S and F on one centroid with the CMFB pair and its references in one row. `make layout-png` writes the pictures below, which are generated.

![capacitor pair](doc/cpair.png) ![conveyor pair](doc/cccii_pair.png) ![op-amp](doc/opamp.png)

## Ports

| port | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | supply of the control inputs' logic side |
| inp, inn | input | common mode VDD/2, also in power-down | differential input, 10 mV peak at the THD test |
| outp, outn | output | common mode follows the input | differential output, loaded with 1 pF a pin |
| iref | input | 2.0 uA into the pin | reference current from its own supply; stays on in power-down |
| code0, code1, code2 | input | dvdd logic | IB = (code+1)*Iref/8 |
| pd | input | dvdd logic | high powers the cell down |
| tm_short | input | dvdd logic | input-short test mode |
| atb_en, atb_sel0, atb_sel1 | input | dvdd logic | ATB pad: 00 outp, 01 outn, 10 ibmon |
| atb | inout | 0 to VDD | test bus pad |

The subcircuit `palm_phase` (cells/palm_phase.spice) has these ports in the order `inp inn outp outn iref code0 code1 code2 pd tm_short atb_en atb_sel0 atb_sel1 atb dvdd vdd vss`.

Some block ports differ from the plan, each for a reason:

| block | ports | change and reason |
|---|---|---|
| opamp | `inp inn fbp fbn outp outn senp senn ibias pd pdb vdd vss` | senp, senn added: the CMFB sense resistors are tied to the cell outputs past the stability probe, so the common-mode probe opens the CMFB loop too |
| dcservo | `inp inn outp outn svp svn ibias ibs pd pdb vdd vss` | ibs added: the steering pair runs from an IB copy, so the trim stays the same share of the stack current at every code |
| biasdac | `iref code0 code1 code2 ibp ibn ibs ibmon ibop ibsv pd pdb vdd vss` | one fixed output each for the amplifier (ibop, 10 uA) and the servo (ibsv, 0.5 uA), and the servo's IB copy ibs |
| dvddok | `dvdd pdin pd pdb ok okb vdd vss` | it also makes the cell's power-down, pd = pdin or not ok |
| palm_core | `inp inn outp outn aop aon svp svn trp trn ibp ibn ibs ibop ibsv pd pdb vdd vss` | the bias lines of the blocks above |

## Use

You need ngspice 45 with its Icarus bridge for d_cosim, the IHP SG13G2 kit under `$PDK_ROOT`, Tcl 8.6 with tcltest and tcllib, GNU make, Icarus Verilog 13, Yosys, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, KLayout, Magic, Netgen and `signoff`, the project's sign-off tool (`signoff help`). Only a last line of `SIGNOFF PASS` from `signoff run` means the cell is signed off; `SIGNOFF OPEN` means that everything that failed is on the pending list.

| command | what it does |
|---|---|
| `make sim` | the main job: the whole cell at tt through `signoff sim`, f0 at each code (tune), THD and supply current |
| `make test` | the project's own tests, the pending list, the drawn cells (`make layout`, `make rules`), the co-simulation image (`make cosim`), then `signoff run` on the three drawn cells' configurations and on signoff/palm_phase.toml |
| `make bench B=NAME C=CORNER` | one bench at one corner (corners tt, slow_cold, fast_hot) |
| `make cosim` | the tester and tmctl compiled for the co-simulated offset and ibmon benches (build/cosim) |
| `make model-params` | the model bench at tt, whose parameter file the records use |
| `make model-records` | the model's long records (THD against amplitude, f0 against code and temperature, a long spectrum) into doc/model_records.md; `make model-thd`, `model-temp` and `model-spectrum` run one |
| `make datasheet` | the datasheet's curves: the curve benches through `signoff sim doc/curves.toml` and the model's THD record, drawn with gnuplot (installed when missing) into doc/datasheet_*.png |
| `make layout` | the GDS of the drawn cells (cpair, cccii_pair, opamp) from their scripts in layout/ |
| `make rules` | the project's own check of LU.b and the wide-metal spacing rules on every drawn cell |
| `make layout-png` | the pictures of the drawn cells in doc/ |
| `make nodesets` | the starting guesses of benches/nodesets.inc, fitted over operating points at codes 0, 3 and 7 at the three corners; run it after any change that moves the operating point |
| `make errterms` | the conveyor's alpha, beta, R'x, Rp and Cp put through Eq. (10), (13) and (15) of the reference paper, beside the whole cell's AC, and each term's share of the f0 deficit (C=CORNER, default tt) |
| `make crossings` | each block's bench at five crossing corners, outside CI; writes doc/crossings.md |
| `make startup-sweep` | the start-op bench over 30 mismatch samples at every corner, outside CI; writes doc/startup_sweep.md |

CI runs `.ci/run`, which installs Tcl, tcllib and make, checks every tool (ngspice with its Icarus bridge, signoff, KLayout with its Python module, Magic, Netgen, Icarus, Yosys, OpenROAD and the flow scripts), and runs `make test`. The last whole CI run on a clean clone (commit fc70280, with an empty HOME and nothing else running) took 31 minutes (1841 s) of wall time and 192 CPU-minutes (11498 s of user and system time) on 8 cores, above the budget of 190 CPU-minutes; the signoff/pending list carries it. The whole cell's `signoff run` took 1670 s of it for the rows and 60 s for the four planted faults. The crossing corners and the start-up sweep over every corner are make targets outside CI because of their run time.

## Layout of the repository

| folder | contents |
|---|---|
| cells | one hand-written subcircuit a block |
| layout | the scripts that draw the conveyor pair, the op-amp and the capacitor pair with the kit's PCells, the own rule check (rules.py) and the picture script |
| benches | plain ngspice decks, one a bench; fixture.inc is the common test fixture of the whole cell, nodesets.inc its generated starting guesses, tmctl.inc and tmctl_tester.sv the co-simulated tester and tmctl, model_*.inc the decks of the model bench |
| model | the real-number model of the cell and its testbenches |
| rtl | the test-mode controller tmctl, its self-checking bench and its reset test |
| flow | the stock OpenROAD flow on tmctl: configuration, constraints and the script that reads its figures |
| scripts | the model bench, the logic bench, the model's records, the datasheet curves, the gain-error terms, the waveform measurements of the benches' post step, the starting-guess fit and the crossing-corner report |
| signoff | the locked limits, the configurations of the cell and of each drawn cell, and the pending list |
| tests | tests of the scripts and of the rule check, with their cases, and the planted faults |
| doc | the datasheet with its curves, the design review table, the design notes, the model's records, the crossing-corner and start-up reports, and pictures of the drawn cells |

## Pending

Only SIGNOFF PASS signs the cell off; this release ends with SIGNOFF OPEN. signoff/pending lists, with its figures:

- the project row for the DC of vod 10 us after the first wake, where the wake's output excursion disturbs the servo (design notes, Whole cell);
- one start at slow_cold in the start-up sweep outside CI that finds no operating point;
- the stretch row f0 over temperature, 10.4% at worst against 5%, most of it the untrimmed f0 ratio.
- the CPU time of CI, 192 CPU-minutes in the last clean-clone run against a budget of 190.
