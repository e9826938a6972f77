# palm-phase datasheet

palm-phase is a fully differential first-order all-pass phase cell for IHP SG13G2. You place it ahead of a demodulator in a sensor readout chip, where it passes a differential signal at constant gain and shifts its phase by -90 degrees at

    f0 = 2*IB / (2*pi*VT*C),   C = 5 pF per half,   IB = (code+1)*Iref/8

A three-bit code sets the bias current IB of the two current conveyors (CCCII+), whose x-terminal resistance VT/(2*IB) sets the pole. With the 2.0 uA reference the eight codes place the ideal f0 from 0.62 to 4.9 MHz at 27 C, and the cell's own -90 degree point lies 8 to 10% below it (see Tuning). The conveyors sit inside the loop of a fully differential folded-cascode difference amplifier, after "Dual-Output All-Pass Filter Employing Fully-Differential Operational Amplifier and Current-Controlled Current Conveyor" (Biolkova, Kolka, Biolek), Section 2. The outputs have low impedance and follow the input common mode, so you can cascade cells. An offset servo nulls the differential offset at DC. A power-down input with a fast wake serves duty-cycled chains, and a test mode lets a tester read the offset and the bias current at the ATB pad.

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

The control inputs are dvdd logic. Level shifters (lvlup) bring them to the analog supply, and while dvdd is absent dvddok holds every shifter in its safe state and powers the cell down. The bias DAC (biasdac) copies the reference into IB for each conveyor and the servo, and into fixed currents for the amplifier and the servo. The input short (inshort) and the ATB multiplexer (atbmux) serve the test mode.

## Pins

| pin | direction | level | function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| dvdd | supply | 1.08 to 1.32 V | supply of the control inputs' logic side |
| inp, inn | input | common mode VDD/2 | differential input |
| outp, outn | output | common mode follows the input | differential output |
| iref | input | 2.0 uA into the pin | reference current from its own supply, which keeps flowing in power-down |
| code0, code1, code2 | input | dvdd logic | IB = (code+1)*Iref/8, code2 is the top bit |
| pd | input | dvdd logic | high powers the cell down |
| tm_short | input | dvdd logic | input short for the offset test |
| atb_en, atb_sel0, atb_sel1 | input | dvdd logic | ATB pad on, and its source: 00 outp, 01 outn, 10 ibmon |
| atb | inout | 0 to VDD | analog test bus pad |

The subcircuit `palm_phase` (cells/palm_phase.spice) has its ports in the order `inp inn outp outn iref code0 code1 code2 pd tm_short atb_en atb_sel0 atb_sel1 atb dvdd vdd vss`.

## Operating conditions

| condition | value |
|---|---|
| analog supply vdd | 3.0 to 3.6 V |
| logic supply dvdd | 1.2 V nominal, 1.08 to 1.32 V |
| temperature | -20 to 85 C |
| input common mode | VDD/2, also while pd is high |
| differential input | up to 10 mV peak for the THD of the table |
| reference current into iref | 2.0 uA, from its own supply |
| source resistance | 1 kOhm per input (the upstream stage) |
| load | 1 pF per output, the input of the next stage |

The figures below hold under these conditions. The corners are tt (typical process, 3.3 V, 27 C), slow_cold (ss, 3.0 V, -20 C, worst-case passives and HBT) and fast_hot (ff, 3.6 V, 85 C, best-case passives and HBT).

You can bring vdd up first and dvdd later. Until dvdd is present the cell stays powered down and its control inputs are ignored.

## Tuning

IB follows the reference current, so f0 scales with Iref. The ideal f0 at 27 C with C = 5 pF is:

| code | IB (uA) | ideal f0 (MHz) |
|---|---|---|
| 0 | 0.25 | 0.615 |
| 1 | 0.50 | 1.231 |
| 2 | 0.75 | 1.846 |
| 3 | 1.00 | 2.461 |
| 4 | 1.25 | 3.077 |
| 5 | 1.50 | 3.692 |
| 6 | 1.75 | 4.307 |
| 7 | 2.00 | 4.923 |

The cell is untrimmed, and its -90 degree frequency lies about 9% under the ideal (the f0 ratio in the table below). At tt about half of the deficit comes from the conveyor's current transfer (alpha, 1.75% of the ideal f0) and x resistance (R'x over Rx, 2.76%), and the other half (4.82%) from the amplifier's phase lag, the z-mirror pole and the wiring. The model bench measures these at tt: the amplifier lags the ideal all-pass by 1.6 degrees at code 0 and 2.0 degrees at code 7, about 3% of f0, and the y-to-x and z-copy poles lie 73 and 128 times above f0 at code 3. Because f0 follows 1/VT, a constant reference current gives an f0 that falls with temperature. A reference proportional to absolute temperature (PTAT) holds the ideal f0 constant.

## Electrical characteristics

The figures come from the CI run recorded in the Results section of the palm-phase README, on commit 8c8482a. Every whole-cell figure is simulated with the extracted netlists of the drawn conveyor pair, op-amp and capacitor pair (capacitance only), the schematics of the other blocks and estimated wire loads between the blocks, and the table says "extracted core" for these. The bench that gives each figure is named in the last column. Typical is the tt corner, and minimum and maximum are taken over the three corners unless the conditions name fewer. The limit is the sign-off limit of the row.

| parameter | conditions | min | typ | max | unit | limit | from |
|---|---|---|---|---|---|---|---|
| f0 over 2*IB/(2*pi*VT*C) | code 3 | 0.897 | 0.909 | 0.916 | | 0.80 to 1.05 | extracted core, f0 bench |
| f0 over 2*IB/(2*pi*VT*C) | each of the eight codes, tt | 0.897 | | 0.918 | | 0.80 to 1.05 | extracted core, tune bench |
| f0 over 2*IB/(2*pi*VT*C) | code 3, tt, 30 mismatch samples, mean and 3 sigma | 0.870 | | 0.956 | | 0.80 to 1.05 | extracted core, f0 bench |
| phase at 2*IB/(2*pi*VT*C) | code 3, after a supply ramp | -96.8 | -96.3 | -95.9 | deg | -102.6 to -87.3 | extracted core, tran bench |
| magnitude error, f0/20 to 3*f0 | code 3 | 0.48 | 0.55 | 0.58 | dB | at most 1 | extracted core, ac bench |
| magnitude error, f0/20 to 3*f0 | code 0 | 0.39 | 0.46 | 0.48 | dB | at most 1 | extracted core, ac bench |
| magnitude error, f0/20 to 3*f0 | code 7 | 0.58 | 0.65 | 0.68 | dB | at most 1 | extracted core, ac bench |
| magnitude error, f0/20 to 3*f0 | code 3, slow_cold, 30 mismatch samples | 0.55 | | 0.61 | dB | at most 1 | extracted core, acmm bench |
| THD | code 7, 10 mV peak at f0 | 0.24 | 0.24 | 0.37 | % | at most 1.5 | extracted core, thd bench |
| output offset | input short entered through tmctl, code 3, tt, 30 mismatch samples, mean and 3 sigma | -4.14 | | +3.44 | mV | within 15 | extracted core and tmctl, offset bench |
| output offset | input short, codes 0 and 7, tt, 30 mismatch samples, mean and 3 sigma | -4.14 | | +3.45 | mV | within 15 | extracted core, offcodes bench |
| DC of vod 10 us after the first wake | code 3, after a supply ramp | -89.3 | -73.9 | -61.5 | mV | within 5, not met | extracted core, tran bench |
| offset drift over a power-down | code 3, 10 ms against 20 us of power-down, fast_hot | | | -0.070 | mV/s | within 15 | extracted core, droop bench |
| supply current | code 7, vdd and dvdd, tt | | 1.84 | | mA | at most 2.5 | extracted core, idd bench |
| power-down current | vdd and dvdd, iref on, fast_hot | | | 0.033 | uA | at most 0.3 | extracted core, ipd bench |
| wake-up time | to within 0.5 dB and 3 degrees, code 3, tone at f0, slow_cold | | | 3.29 | us | at most 5 | extracted core, wake bench |
| bias-monitor error | code 7, pad at VDD/2, monitor entered through tmctl | 0.037 | 0.068 | 0.25 | % | at most 3 | extracted core and tmctl, ibmon bench |
| f0 error over temperature | code 3, PTAT reference, tt process, against the 27 C ideal | 8.1 at -20 C | 9.1 at 27 C | 10.4 at 85 C | % | at most 5, not met | extracted core, f0temp bench |
| differential loop phase margin | codes 0 and 7 | 73.3 | 74.1 | 75.5 | deg | at least 55 | extracted core, stab bench |
| common-mode loop phase margin | codes 0 and 7 | 65.1 | 74.8 | 82.9 | deg | at least 45 | extracted core, stab bench |
| servo loop phase margin | codes 0 and 7 | 87.9 | 88.2 | 88.4 | deg | at least 45 | extracted core, stab bench |
| largest HBT Vce | supply ramp, power-down and signal | 1.24 | 1.29 | 1.36 | V | at most 1.5 | extracted core, tran bench |
| HBT Vce in steady state | codes 0, 3 and 7 | 0.41 | | 0.92 | V | 0.4 to 1.2 | schematic conveyor, cccii bench |
| starts that miss the normal state | plain start, each summing node forced low and high, supply ramp | | 0 of 6 | | | 0 | extracted core, startup bench |
| starts that miss the normal state | each summing node guessed low and high, tt, 30 mismatch samples | | 0 of 150 | | | 0 | extracted core, startops bench |
| model against transistors, f0 | worst of the eight codes | 1.53 | 1.53 | 1.73 | % | at most 3 | model and extracted core, model bench |
| test-mode controller | failed checks of the bench around the model (50 checks) | | 0 | | | 0 | RTL and model in Icarus, logic bench |
| test-mode controller | outputs unknown after reset | | 0 | | | 0 | RTL in Icarus, logic bench |
| test-mode controller | routing, DRC and antenna violations | | 0 | | | 0 | routed controller, flow |
| test-mode controller | worst setup and hold slack, slow and fast Liberty, 5% derate | | 8.81 and 0.112 | | ns | at least 0 | routed controller, flow |

Two rows are not met in this release. The DC of vod 10 us after the first wake is the servo's residue after the wake's output excursion (see Power-down and wake-up). The f0 error over temperature is mostly the untrimmed f0 deficit, which the figure includes: f0 itself is 1.2% above its 27 C value at -20 C and 1.5% below it at 85 C.

## Typical curves

The curves are generated by `make datasheet`, which runs the curve benches with `signoff sim` on the same netlists as the table (extracted core) and draws them with gnuplot. Each picture names its bench, corner and netlist in its bottom line.

The gain of vod/vid is flat below f0 and rises by 0.5 to 0.7 dB above it, with its peak at 5 to 10 times f0. It stays within 0.7 dB of 0 dB up to 30 MHz at every code.

![gain of vod/vid at the eight codes](datasheet_gain.png)

The phase passes -90 degrees at f0. An ideal first-order all-pass only approaches -180 degrees, and the cell's own poles take the phase past it at 13 MHz (code 0) to 39 MHz (code 7).

![phase of vod/vid at the eight codes](datasheet_phase.png)

f0 follows the code in nearly equal steps at every corner. Its ratio to the ideal falls slightly with the code, from 0.918 at code 0 to 0.897 at code 7 at tt. The ideal moves with the corner's VT and C (C is 5.5 pF at slow_cold and 4.5 pF at fast_hot).

![f0 against code at the three corners](datasheet_f0.png)

The THD of vod at f0 grows about with the square of the input amplitude up to 20 mV peak. The curve comes from the real-number model at the top code, and its bottom line names the model's parameter file. The model's only nonlinearity is the conveyor's x law, which gives about half the THD of the transistor cell (0.11% against 0.24% at 10 mV peak, tt), so expect about twice the curve from the cell. Keep the input at or under 10 mV peak where you need the THD of the table.

![THD against input amplitude](datasheet_thd.png)

The drawn core is shown below: the capacitor pair, the conveyor pair and the op-amp (from `make layout-png`).

![capacitor pair](cpair.png) ![conveyor pair](cccii_pair.png) ![op-amp](opamp.png)

## Power-down and wake-up

Drive pd high to power the cell down. The current from vdd and dvdd together falls to at most 0.033 uA (fast_hot), while the reference current keeps flowing into iref, because a switch that opened the pin would let the reference source drive it to a rail. In power-down each output and summing node is held at its own input pin, so the outputs follow the inputs and the next stage sees a defined level. Keep the inputs at VDD/2 while pd is high. With the inputs held at 0 V, the HBT cascode of each input follower sees more than the 1.5 V limit.

When pd falls, the cell reaches its steady gain and phase (within 0.5 dB and 3 degrees) within 3.29 us at slow_cold, 3.0 V and -20 C. For the first 2 to 3 us both outputs rise close to vdd in common mode while the amplifier's bias settles, so the next stage must tolerate its inputs near vdd for that time. The excursion pulls the offset servo's integrator away from its balance point, so 10 us after a wake the differential output still carries a DC of -62 to -89 mV over the corners, which the servo nulls over some hundred microseconds. If your demodulator is sensitive to DC, wait that long after a wake or block DC ahead of it. The length of the power-down does not add to this: the servo's integrator is held at its balance point while pd is high, and 10 us after the wake the output differs by -0.070 mV per second of power-down between a 20 us and a 10 ms power-down at fast_hot, where leakage is largest.

The picture shows a release at slow_cold with a 10 mV peak tone at f0 on the input.

![wake at slow_cold](datasheet_wake.png)

## Test mode

The test controls tm_short, atb_en and atb_sel[1:0] are driven by the test-mode controller tmctl, a small logic block on dvdd that a tester programs through a serial port. tmctl is clocked by clk (50 MHz nominal) and takes one 8-bit word a frame in SPI mode 0: sdi is sampled on the rising edge of sck, MSB first, between csn falling and csn rising. All three serial inputs are synchronised to clk by two flip-flops, and every output is registered. Keep the serial timing within these limits, counted in clk periods (20 ns at 50 MHz), because a shorter time can lose a frame and leave tmctl locked:

| parameter | minimum |
|---|---|
| sck high, sck low | 2 clk periods each |
| csn falling to the first sck rising | 1 clk period |
| last sck rising to csn rising | 2 clk periods |
| csn high between frames | 2 clk periods |
| rst_n rising to the first csn falling | 3 clk periods |

Hold rst_n low from power-up until dvdd and clk are stable, as a chip's power-on reset does. The flip-flops power up in any state, and without a reset the outputs can hold a state that no command gives.

| port | direction | function |
|---|---|---|
| clk | input | system clock, 50 MHz nominal |
| rst_n | input | asynchronous reset, low active, released synchronously |
| csn, sck, sdi | input | serial port |
| tm_short | output | input short on |
| atb_en | output | test bus on |
| atb_sel[1:0] | output | 00 outp, 01 outn, 10 ibmon |

After reset tmctl is locked and every output is 0. The key is the word 5A followed by the word C3 in the next frame. Once unlocked, tmctl takes these command words (hexadecimal):

| word | tm_short | atb_en | atb_sel | pad |
|---|---|---|---|---|
| 80 | 0 | 0 | 00 | off, tmctl stays unlocked |
| 81 | 1 | 1 | 00 | outp, inputs shorted |
| 82 | 1 | 1 | 01 | outn, inputs shorted |
| 84 | 0 | 1 | 10 | bias monitor, the pad sinks IB |
| any other | 0 | 0 | 00 | off, tmctl locks again |

A frame of other than 8 bits also locks tmctl again and returns every output to 0. While tmctl is locked, a wrong word or a broken frame restarts the key. In the unlocked state 5A is not a command: it locks tmctl, and the C3 after it finds tmctl locked. If your program sends the key again, send it twice (5A C3 5A C3).

In input short the internal inputs are tied to VDD/2 and the input pins are disconnected, so an offset from the upstream stage does not enter the reading. Keep pd low through the whole test. tmctl has no read-back, and an open pad reads whatever the meter makes of it, so the procedure first proves that the key was taken. To read the offset, your tester:

1. pulses rst_n low with clk running,
2. sends 5A, then C3,
3. sends 84, forces the pad to VDD/2 and checks that it sinks IB of the present code, (code+1)*Iref/8, within 3%,
4. releases the pad, sends 81, waits at least 1.9 ms and reads the pad voltage (outp), which must lie within 0.1 V of VDD/2,
5. sends 82 and reads the pad voltage (outn) after a few microseconds,
6. takes the offset as the first reading minus the second.

The wait in step 4 is needed because the short moves the core's input common mode from the pins' level to the divider's VDD/2 (about 25 mV at 3.3 V), and the offset servo then takes about 0.6 ms to null what that does to the loop offset. Step 5 changes only the multiplexer. Read the pad with a high-impedance meter. The offset bench runs steps 2, 4, 5 and 6 with a meter of 1 GOhm and 2 pF: the key and 81 start at 0.1 us, outp is read at 1.99 ms, 82 starts at 2 ms and outn is read at 2.008 ms. The ibmon bench runs step 3 at code 7, with the key and 84 from 0.1 us and the current read from 4 to 5 us.

The bias monitor of step 3 reads within 0.24% of IB over the corners at code 7. Send 80 to leave the test mode and keep tmctl unlocked, or any other word to leave it and lock tmctl. Leave the test mode (80) before you power the cell down. The input short's divider draws 7 to 18 uA while tm_short is set, and pd does not turn it off, so the power-down current of the table holds only with the test mode off.

## Using the model

The real-number model `palm_phase_model` (model/palm_phase.sv) runs in Icarus Verilog (`iverilog -g2012`). It carries the pin voltages as real values in volts, relative to ground, and the controls as logic.

| port | direction | type | function |
|---|---|---|---|
| vinp, vinn | input | real, V | differential input |
| voutp, voutn | output | real, V | differential output |
| code[2:0] | input | logic | bias code |
| pd | input | logic | high powers the cell down |
| tm_short | input | logic | input short |
| atb_en | input | logic | test bus on |
| atb_sel[1:0] | input | logic | 00 outp, 01 outn, 10 ibmon |
| atb_v | output | real, V | outp or outn while the test bus shows an output (atb_en with atb_sel 00 or 01), 0 otherwise |
| atb_i | output | real, A | IB of the present code sunk by the pad in bias monitor, 0 otherwise |
| atb_driven | output | logic | 1 when the multiplexer drives the pad |

Without a parameter file the model is the ideal cell (C = 5 pF, Iref = 2 uA, IB = (code+1)*Iref/8, 27 C and 3.3 V, no offset and a wake time constant of 1.1 us). To match the transistor cell, give a file of lines "name value" with the plusarg `+params=FILE`, where # starts a comment. Every name has a default, and an unknown name, a name given twice or a malformed line stops the run.

| name | meaning |
|---|---|
| temp_c, vdd_v, iref_a, c_f | temperature, supply, reference current and capacitor of the file's figures |
| ib_a_k | IB that the bias DAC gives at code k (k = 0 to 7) |
| alpha_k, beta_k | current and voltage transfer of the conveyor at code k |
| rx_ratio_k | R'x over VT/(2*IB) at code k |
| rp_ohm_k, cp_f_k | z-node resistance and total z-node capacitance at code k |
| zpole_hz_k, ypole_hz_k | pole of the z copy and of the y-to-x path at code k |
| lag_deg_k | amplifier phase lag at the code's ideal f0 |
| vos_v | differential output offset |
| wake_tau_s | time constant of the wake settling |

A short instantiation:

```systemverilog
real vinp, vinn, voutp, voutn, atb_v, atb_i;
logic [2:0] code = 3'd3;
logic pd = 1'b0, tm_short = 1'b0, atb_en = 1'b0, atb_driven;
logic [1:0] atb_sel = 2'b00;

palm_phase_model phase_cell (
    .vinp(vinp), .vinn(vinn), .voutp(voutp), .voutn(voutn),
    .code(code), .pd(pd), .tm_short(tm_short), .atb_en(atb_en), .atb_sel(atb_sel),
    .atb_v(atb_v), .atb_i(atb_i), .atb_driven(atb_driven)
);
```

The model bench writes such a file for each corner from simulations of the drawn conveyor pair, op-amp and capacitor pair and of the bias DAC, and `make model-params` leaves the one for tt in build/model.tt/spec/model/tt/model.params. Compile the model with your testbench and run it with the parameter file:

    iverilog -g2012 -o build/chip.vvp model/palm_phase.sv tb_chip.sv
    vvp build/chip.vvp +params=build/model.tt/spec/model/tt/model.params

The file's figures hold at its own temp_c and iref_a. To run the model at another temperature or reference, add `+temp_c=C` or `+iref_a=A`, and IB, VT and the poles are scaled to them. The model advances at a fixed step, set by the module parameter `time_step` (0.25 ns by default).

The model's agreement with the transistor cell on f0 at every code is a row of the sign-off, and the README gives its figure.

## Using the layout

The conveyor pair, the op-amp and the capacitor pair are drawn with the kit's PCells by the scripts in layout/. `make layout` writes their GDS to build/gds. The GDS is made from the scripts in every build and is never committed.

| cell | size | function |
|---|---|---|
| cpair | 139 x 95 um | the two 5 pF capacitors, four 1.25 pF units each in a common centroid |
| cccii_pair | 132 x 51 um | both conveyors, one half mirrored onto the other |
| opamp | 142 x 171 um | the difference amplifier with its CMFB |

The other blocks (bias DAC, offset servo, level shifters, dvdd detector, input short and ATB multiplexer) are schematics in this release and have no drawn cells. The whole cell is placed and wired by your chip's own flow. The figures above assume about 20 fF on each summing node and 30 fF on each output between the drawn cells. Keep those nets short, and route the summing nodes sump and sumn symmetrically and away from digital lines, because they are high-impedance nodes fed by the z currents. The controller tmctl is synthesised and routed by its own flow on the kit's standard cells.
