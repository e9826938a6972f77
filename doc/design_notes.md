# Design notes

Each entry is a design failure met while building the cell: what was seen, why, and what was changed.

## Whole cell

**Operating point latched with the outputs at 3.07 V.** The first whole-cell operating point had the summing nodes at 0 V, pair F cut off and both outputs near vdd, so the x followers were off and nothing could lift the summing nodes again. This is a real second state of the cell, not only a solver artefact: with pair F off, its 360 uA tail no longer loads the fold nodes and the CMFB (330 uA) cannot pull the outputs back down. A spare pair on the F tail, with its gates on the cascode bias vcn and its drains split over both fold nodes, now takes the tail current whenever the summing nodes fall below vcn. The fold currents then stay balanced, the CMFB keeps control, the outputs fall, the x followers turn on and their z current lifts the summing nodes. The z-sink cascode gate was moved from its own bias to the conveyor's y input at the same time; with both changes every code solves to the normal state.

**Operating point failed at some codes.** With all blocks in place the operating point failed at codes 0, 1, 5 and 7 (gmin and source stepping both failed, first NaN at the bias DAC's mirror node). The cause was the dvdd detector: twelve 0.15/60 um devices in series carry a few nA, and Newton could not find the sense node from a cold start. The benches now give starting guesses for the sense node, ok, okb and the internal power-down lines, for the summing nodes, the servo integrator and the iref pin, and run the operating point at a relative tolerance of 1e-3. At tt every code converges; seven codes were solved again at 1e-4 from that start and agreed in every printed digit.

**Transient stopped at the dvdd ramp.** The tran bench stopped with "timestep too small" at the input follower while dvdd ramped (7.7 us). Gear integration stalled there; trapezoidal integration (set in the bench fixture) runs through it.

**Power-down glitched low while dvdd ramped.** In the tran bench at slow_cold the run stopped at 7.8 us with the input follower in trouble. pd was meant to stay high until 10 us, but when ok rose the forced pd shifter let go of its safe state only then, and for those few ns pd = pdin or okb was low, so the core began to wake with dvdd at 0.88 V. Leaving the pd shifter unforced removed the glitch but let its latch power up at mid-rail, where its output stages drew 70 uA before dvdd arrived. dvddok now keeps pd up for about 150 ns after okb falls (an rhigh and a cap_cmim delay, ORed with okb), so the shifters settle first. The tran bench then runs at all three corners.

**Offset bench without an operating point in two samples.** With the inputs shorted, two of 30 mismatch samples found no operating point at a relative tolerance of 1e-3. The bench now reads outp and outn in one transient (the mux flips at 1 us), so each code needs one operating point instead of four, and runs at 2e-3. A sample solved both ways read the same offset to 1 uV. With the power-down ties below, all 30 samples solve. On the extracted core the mux flip at 1 us then stalled (timestep too small at the x follower) in two of 30 samples, and in twelve with a 5 ns edge; a second operating point with the mux flipped failed in one sample. The bench now sweeps the atb_sel0 source over its two levels, so the second reading starts from the first, and the servo's drift after its operating point has a bench of its own (servodrift).

**A second DC state with one summing node low.** In one or two of 30 mismatch samples of the f0 bench, depending on the netlist, the operating point put one summing node at 0.12 V and the other at 1.13 V, with the outputs at the input common mode. Below vcn the spare pair takes the F tail and the amplifier stops seeing the summing nodes, so any pair of summing-node voltages below vcn that the z sinks can hold is a DC solution. The cell's response there is wrong (gain 4 at 1 MHz). A wake from power-down at tt moved the summing nodes of one such sample back up towards the input, so the state is not reached from the power-down holds in that run; the operating point of the f0 bench still finds it. A clamp from y to z with its gate on y held the nodes only at 0.72 V, below vcn, and did not help. The spare pair's gate (now vsp) is taken from a level chain on the S tail, about 0.45 V under the input common mode at every corner, and a lift from vdd, off in normal operation, raises a summing node that falls under vref, about 0.25 V under the input common mode. The start-op bench then finds the normal state from each summing node guessed low and high over 30 samples.

**Input follower in trouble at every failed solve.** Failed operating points (thd at slow_cold, two offset samples) and stalled transients all named the P half's input follower. In power-down its emitter, its collector and the stack's middle node floated between junctions with no current. Three minimum switches now tie them to y in power-down, so every HBT sits at zero bias there; the thd run at slow_cold and the offset samples that had failed then solved. As NMOS switches they stalled the first wake of the fast_hot tran run at 10.07 us; as PMOS switches (gate on pdb) the run goes through, and that is what the cell has.

**Transient stalled where ok switches.** The tran bench stalls (timestep too small, naming the input follower) at the moment ok snaps high during the dvdd ramp, while the core is still in power-down and none of its nodes move. Which corner stalls changes with small edits: gear, a smaller gmin, trtol, tolerances of 5e-4 to 2e-3 and dvdd ramps of 0.2, 0.5, 1 and 3 us each moved or removed the stall at one corner and not at another. A step limit of 1/200 of the tone period (2 ns at tt, in place of 1/50) runs the bench through at all three corners; at tt, gmin at 1e-11 and trtol at 10 with the old step still stalled at 7.36 and 7.60 us. The start-up bench uses the same limit. With the short step the tt run takes 42 s, less than before, because fewer steps are rejected.

**HBT Vce of 1.58 V at fast_hot.** Before the power-down ties and the pd hold, the tran bench read 1.576 V at fast_hot (ff, 3.6 V, 85 C) against 1.5 V; the x follower's collector sits one mirror Vsg below 3.6 V. An NMOS cascode with its gate on vdd now holds that collector about VDD/2 above x, and the input follower's collector sits one Vbe under the stack top through an HBT cascode, so every HBT stays between 0.4 and 1.2 V in steady state (cccii bench).

**Outputs at the rail for 2 to 3 us after every wake.** Each wake lifts both outputs and summing nodes to within 50 mV of vdd (3.27 V at tt, 3.60 V at fast_hot) before they settle, at every corner. The op-amp's fold sources come up with ibias in about 0.2 us, while its tails wait for vbn, which charges about 40 pF of tail gates from 40 uA, so for about 1 us the fold current has nowhere to go but the outputs. The conveyor adds to it: its 20 um long sink master charges 3 to 4 pF from IB, so the stack top rises to vdd before the emitter sink turns on. Capacitors from pd to ib and from pdb to the sink master brought the conveyor up in 0.3 us, but the outputs still rose on the op-amp alone. Feeding the cascode bias vcp from vbn, so that the fold current waits for the tails, settled at tt and slow_cold into a state with a summing node at vdd. A 320 kOhm rhigh in front of the fold sources' gates, with or without those capacitors, slowed the fold current but let the summing nodes overshoot to 3.72 V at tt, while the outputs still reached 2.97 V, and the servo's integrator moved 0.2 V (tran bench on the extracted core, tt and fast_hot). None of these changes is in the cell. The wake row is met with the excursion, and the HBTs stay under the Vce row through it (tran bench). Not fixed.

**Servo integrator pulled 0.4 V at every wake.** With the integrator held through the supply ramp, the tran bench read vod = -73 mV 10 us after the first wake at tt. During the excursion above, the servo's output pair has its gates near vdd, its tail node follows them up, and the pair conducts backwards from the mirror into the integrator until it sits one Vgs below the outputs (2.05 V at tt). A held state is therefore lost at every wake. The integrator is now preset to the balance point (the input, through a transmission gate) in power-down, which covers the supply ramp, and the servo then nulls the offset again over some hundred microseconds. Holding the preset for about 4 us past each wake (an rhigh and cap_cmim delay on the servo's own pd) kept vod at -2.9, -1.6 and -9.1 mV (tt, slow_cold, fast_hot) 10 us after the first wake, but its release fell inside the wake window: the tone on db moved the gain by 1.4 dB until the preset let go, so the wake bench read 7.41 us at slow_cold against 5 us. Tying vcm to inp as well removed the gain step but left a 3 to 4.6 degree phase step at the release, with the same 7.41 us. Presetting to the mean of inp and inn through 0.5/10 um switches was too weak against the excursion (-43 mV at fast_hot). With the preset in power-down only, the wake bench reads 3.29 us at slow_cold and 3.58 us at tt, and vod reads -73.9, -61.5 and -89.3 mV (tt, slow_cold, fast_hot) 10 us after the first wake. The vod_dc_wake row is pending; the cure is the excursion itself.

**Servo tails held at vss through the preset: worse.** To bring the output pair's tail back at once, both servo tails were pulled to vss while the 4 us preset held after a wake (two series switches each, gated by the preset and pdb). When the preset let go the two pairs did not come back equally, and vod read +67 mV at tt and +86 mV at fast_hot 10 us after the wake. Not kept.

**Preset through the servo's own vcm was too slow.** The first preset switch tied the integrator to vcm, the servo's copy of the input common mode; vcm reaches the 10 pF integrator only through 0.5 MOhm, so the preset took about 5 us. The switch now goes to inp.

**Power-down current of 1.5 uA from the spare pair's level.** A pull-down on vsp for power-down drew current from the level divider, which runs from the S tail through rhigh. Only the lift's bias (vlift) is pulled down now; the divider carries nothing with the tails off.

**No operating point from a low guess in one slow_cold sample.** The start-up sweep (`make startup-sweep`) found every start of 30 samples in the normal state at tt and fast_hot, but at slow_cold sample 22 found no operating point at all from the N summing node guessed at 0.1 V: gmin stepping, source stepping and ngspice's transient start all failed. The same sample's plain start and its other three guesses end in the normal state. Not resolved; it is a failure to solve, not a second state that was found. A DC iteration limit of 1000 (`.option itl1=1000`), which let f0temp solve at 85 C, did not help: with it the start-op bench at slow_cold (signoff sim, on 79c5a3a with the option) failed the same start of sample 22 the same way, so the option was not kept.

**Operating points that failed or took a minute.** Over 30 mismatch samples at tt, two to five samples found no operating point by Newton, gmin stepping or source stepping, and fell back to ngspice's transient start, whichever of noopiter, gmin at 1e-10, gminsteps, srcsteps or itl1 was tried; the choice that mended one sample broke another. Where they converged, the operating points took 30 to 90 s each in gmin stepping. The guesses now cover every net of the project's own subcircuits (213 nodes), each fitted as a + b*vdd over the operating points at the three corners (`make nodesets`, scripts/nodesets.tcl). Every sample of the f0 bench then solves by Newton from the guesses, and the 30 samples take 15 s of wall time. The guesses must be made again after a change that moves the operating point.


**HBT self-heating returned NaN.** The npn13G2 thermal node reported NaN at zero current, as in power-down, and with the kit's self-heating on, a whole run failed its operating points at fast_hot (f0, ac, thd, stab and 8 of 30 offset samples). Self-heating is off on every loop HBT (selft=0); at a few uA it is below 0.1 K.

**Transient stalled where the pd hold released.** With self-heating off and a 1 MOhm, 0.22 pF hold delay in dvddok, the fast_hot tran run stalled at 7.29 us, as the held copy of okb fell, again naming the input follower. Grounding the HBT thermal node through the 5-terminal device did not help; a 100 kOhm, 2.2 pF delay of the same length got past that edge, and is in the cell. The same run later stalled at other edges (above).

**f0 stretch row over temperature missed.** f0temp prints 7.4 to 9.9% against the 27 C ideal. Most of it is the untrimmed f0 ratio of 0.915, which the same figure includes; the spread over -20 to 85 C is 2.5 points. On the extracted core the run at 85 C found no operating point (gmin and source stepping and the transient start all failed); -20 and 27 C read 8.1 and 9.1%. See "f0temp found no operating point at 85 C" under Model.

## Conveyor (cccii)

**z-mirror pole at 44 times f0 at the top code.** The first cut had a 4/0.5 um mirror and a series switch on the collector node. The power-down switches moved into the mirror sources and L went to 0.4 um, which gives 63 times f0 at the top code and 83 at code 3 (tt). Wider or longer mirrors measured worse; 100 times f0 is not reached.

**z sink 2% high.** One 16/20 um sink against the 8/20 um master ran 2% high in the kit model; two 8/20 um instances give 1.001.

**Copy-ratio match of 4.6% sigma.** The small mirror input node cannot match to 1.5%. The copy ratio enters alpha and R'x alike, so f0 spreads only 1.5% sigma from it (10 samples of the cccii bench at tt).

**Input follower Vce down to 0.18 V at fast_hot.** The NMOS cascode on the follower's collector has a body-raised Vgs. Wider cascodes add about 0.12 V but slow the y path. An HBT cascode with its base on the stack top replaced it, so the follower's Vce is one Vbe at every corner; its own collector hangs from an NMOS with its gate on vdd.

## Amplifier (opamp)

**Summing nodes 0.27 V low in one mismatch sample.** With the CMFB reference at G = 0.3 of the summing nodes, sample 22 of 30 at slow_cold put both summing nodes 0.275 V under the input common mode (0.16 V at tt), below vref, so the lift carried current into them and the gain at f0/20 fell by 1.97 dB. The summing nodes settle at the CMFB offset over G from the input, so the reference now takes half of each (four 2 um fingers a side moved from the input gates to the summing-node gates; the drawn row keeps its centroid).

**CMFB offset of 17 to 20 mV.** A fold-current surplus, unequal finger widths and reference drains at vdd while the sense drains sat on the fold nodes. 2 um fingers throughout the CMFB pair, NMOS cascodes with their gates on vdd, and a 2.5 uA trim sink on each output fixed it.

**No DC solution at slow_cold.** The tail currents moved with the input common mode through channel-length modulation, and the amplifier could not sink the 2*IB it must sink at vout = vin. Tails and their reference went from 2 to 6 um length.

**Bias deadlock after power-down.** The vbn copy needed vcp and vcp needed vbn; the vcp diode is now fed from the vcn branch.

**Outputs jumped to 2.75 V at release.** About 16 pF of tail gates on vbn was charged by 10 uA; vbn is now fed by 40 uA.

## Bias and control blocks

**Bias DAC copies 9% low at code 0.** Narrow-width effect of lone 2 um devices against a wide input; every multi-unit device is now drawn as 2 um fingers.

**iref pin collapsed to 0.2 V at wake.** Charge sharing into large cascode gates; cascodes are 1/0.5 um a unit.

**Bias DAC wake of 1.7 us.** Too much capacitance on the mirror gate. Mirrors are 12 um long and the 10 uA amplifier bias is one short 21.4/3 um device, which spreads it 9.7 to 10.4 uA over the corners.

**dvddok drew 2.7 uA after the vdd ramp, then 14.5 nA at fast_hot, and a floating dvdd gave a false ok.** A hold PMOS driven by ok and a MIM capacitor from the sense node to vdd fix the first; twelve 0.15/60 um devices the second; a clamp gated by okb and a MIM capacitor on ok the third.

**Floating dvdd read as present at 85 C.** The crossing runs (`make crossings`) showed ok rising on a floating dvdd at slow MOS hot and fast MOS hot at 3.0 V, and the block bench then showed the same at fast_hot. Early in the vdd ramp the stack gates couple the floating dvdd up to 0.64 V while okb is only 0.5 V, so the okb-gated clamp is still off, and at 85 C the sense device turns on, ok rises and the clamp stays off for good. A second clamp gated by sense, which rises with vdd from the start, holds the floating dvdd at 0.41 to 0.53 V at every corner and crossing; a longer hold device had not helped. The block bench drives pdin directly, because its 1 kOhm and 10 fF node stalled the fast_cold run.

**Level-shifter static current of 1 to 6 nA.** The input inverter's thin-oxide gate leakage; it is now 0.3/0.13 um, since a longer device leaked more.

## Test-mode controller and co-simulation

**Serial port ran at twice its rate in co-simulation.** With the adc_bridge thresholds at 0.3 and 0.7 of dvdd, every clock edge passed through an unknown, and Icarus counts 0, x, 1 as two rising edges, so the tester's sck ran at clk/2. One threshold at half dvdd fixed it.

**Clock edges cost more analog time than the cell.** An analog 50 MHz clock through a bridge put 25 analog time steps into every cycle (4,275 steps in the first 3.5 us). A digital oscillator gated in the digital domain costs no analog step, and the transient now steps only at the controller's output edges.

**Offset through tmctl read -25 mV on average.** Read a few microseconds after the short, the offset was -60 to +7 mV over 30 samples, against -4 to +3 mV from an operating point in test mode. The short moves the input common mode by about 25 mV (the divider gives 1.625 V at 3.3 V), and the servo takes about 0.6 ms to null what that does to the loop offset. The bench now reads outp 1.99 ms after the key and outn just after 82, and the first transient also kept the code bits stepping at 10 ns, which had dragged the servo by 0.2 V. With the long transient the codes 0 and 7 rows would cost 50 s a sample, so they read the settled state from an operating point in their own bench (offcodes), with the test pins set by the fixture.

**Mux turn stalled one sample.** Sample 25 of 30 stopped with timestep too small at the N x follower when atb_sel0 rose at 2.0009 ms. `.option chgtol=1e-16` runs it through and leaves the nominal reading at -0.754 mV, as before.

## Model

**Model bench at fast_hot spent minutes on one operating point.** At code 1 the whole-cell operating point failed gmin and source stepping and fell back to a transient start, where the tune bench solves the same circuit in seconds. The only difference was the order of the cells in the netlist; the bench now lists its blocks in the order that signoff writes for the plain decks.

**Droop bench stalled at fast_hot.** Symptom: both power-downs of the bench stopped about 0.1 us after their wake (22.11 us and 10.0021 ms) with timestep too small at the P x follower, so the servo droop (a stretch row) was not measured; `.option chgtol=1e-16`, which carried the tran bench through its first wake, did not help. Cause: over the power-down the step grows to the 1 us limit, and the first steps after pd falls are too long for the 2 to 3 us in which both outputs rise to vdd; the wake bench, stepped at 5 ns, passes the same wake. Fix: a pulse source on its own resistor puts a time point every 5 ns from 50 ns before each wake to 3 us after it, so only the wake is stepped finely. Run on the short case alone at fast_hot, a 10 ns step limit over the whole run, explicit 5 ns points and the pulse source gave the same output 10 us after the wake (-89.282, -89.284 and -89.283 mV). The bench now reads a drift of -0.070 mV/s against 15 mV/s (signoff sim, droop bench, fast_hot, on 5ec3641 with the pulse source). The integrator sat at 1.800 V at both reading times, because the preset holds it at its balance point in power-down; the figure is what is left of the wake's own shift, the same -88.25 mV after 20 us and 10 ms of power-down.

**f0temp found no operating point at 85 C.** Symptom: at tt, 85 C the f0temp bench failed gmin and source stepping and the transient start, so the stretch row had no figure at 85 C. Cause, as far as the runs show: the operating point at 85 C on the typical process needs more than the default 100 DC iterations; the state exists, since a DC sweep of temperature from 27 to 85 C reaches it in 5 s, and an op at 85 C solved when its starting guesses were that sweep's end point (true gmin stepping). An op that stepped the temperature by 15 C and solved again failed from 70 C, because each op starts afresh; more gmin steps (gminsteps=100) or more source steps (srcsteps=100) failed too. Fix: `.option itl1=1000` in the f0temp bench. At 85 C true gmin stepping then completes on the sweep's state (outp 1.649712 V, the N summing node 1.657815 V in both), and -20 and 27 C read as before, 8.0962 and 9.1269% (signoff sim, f0temp bench, tt, on 77dc565 with the option). 85 C reads 10.44%: f0 falls 1.5% from 27 to 85 C, and the rest is the untrimmed f0 ratio.

**Power-down left the input short's divider on.** With a test state set, pd high leaves tm_short set and the divider drawing 7 to 18 uA. Forcing the tm_short and atb_en level shifters by the cell's power-down (pdi) instead of okb held the current at 0.035 uA at fast_hot with the test state on, but in the next CI run mismatch sample 22 at slow_cold found no operating point in the acmm bench (gmin and source stepping and the transient start failed), where it had solved before. The change was taken back, and the datasheet asks for 80 before power-down.
