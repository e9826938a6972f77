Design review
=============

The plan of the cell was reviewed before any design work by reading and arithmetic, with
single-device ngspice checks on the kit models where a number decided a finding. A second
reading of the plan and the specification added cases S1 to S4, and the review of the first
landing's runs added D1 to D7. The test-mode controller, the co-simulated test benches and
the tester's procedure in the datasheet were read once more, with the controller simulated
in Icarus, which added T1 to T6. The table gives each
finding with its failing case, severity, the fix, and the test or run that covers it. A
row, bench or pending key named here is in ``signoff/palm_phase.toml``,
``signoff/palm_phase.limits.toml`` or ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - An output CMFB referenced to the input common mode fixes the x follower's emitter
       while the diode stack fixes its base, so every millivolt of common-mode offset moves
       the follower current, and f0, by about 4%.
     - blocker
     - The CMFB reference is a blend of the input common mode and the summing-node common
       mode (0.8 and 0.2 first, 0.5 and 0.5 since D2). The summing nodes integrate any
       common-mode z current to zero, which holds each x follower at 2*IB.
     - Rows ``f0_ratio`` and ``tune``; project row ``xfollower_current`` (device probes in
       the f0 bench, every corner); project row ``f0_ratio_mismatch``.
   * - R2
     - The npn13G2 mismatch model draws one area error an instance, 2.66 mV of Vbe sigma,
       so four loop junctions a half give 22 mV of differential offset at 3 sigma.
     - blocker
     - The offset servo (dcservo) nulls vod - vid at DC through the diode-stack currents.
       Its input pairs are large MOS devices; the loop HBTs stay at one instance.
     - Row ``offset`` (30 samples); row ``pm_servo``.
   * - R3
     - Bias gates pulled to their rails in power-down take the x follower's collector to
       vdd with its emitter near VDD/2: 1.65 V at tt, above the 1.5 V row and the
       open-base breakdown.
     - major
     - In power-down the collector and base of the x follower are tied to its emitter by
       sg13_hv switches, and the mirror's supply switches open.
     - Row ``hbt_vce`` (tran bench, through power-down, every corner).
   * - R4
     - The z-mirror pole at the x follower's collector was missing from the magnitude
       budget. A 20/1 um mirror puts it at 0.047 of f0 and 1.12 dB of error.
     - major
     - Small mirror input devices with the power-down switches in their sources, so the
       collector node carries no switch. The mirror's ratio error enters alpha and R'x
       alike and does not move f0.
     - Row ``mag_err``; the cccii bench prints the z-mirror pole over f0.
   * - R5
     - With vdd up and dvdd absent, level-shifter latches float: power-down and test
       controls undefined, crowbar current. Eight dvdd inputs had seven shifters.
     - major
     - Eight lvlup latches; dvddok forces them to their safe state and powers the cell down
       while dvdd is absent.
     - tran bench (vdd 5 us before dvdd) prints the supply current before dvdd arrives.
   * - R6
     - The CMFB loop had no net that a bench could open.
     - major
     - palm_core brings the op-amp outputs (aop, aon) out apart from the cell outputs.
     - Rows ``pm_dm`` and ``pm_cm``.
   * - R7
     - An input short that ties still-driven pins to a divider leaves 25 to 30% of the
       upstream differential on the input.
     - minor
     - inshort opens series gates from the pins and ties the internal inputs to VDD/2.
     - offset bench applies 10 mV of upstream offset during the short.
   * - R8
     - A switch cannot open a constant reference current: the iref pin rose to 4 V.
     - minor
     - The iref input branch of biasdac is never switched.
     - ipd bench prints the iref pin voltage in power-down.
   * - R9
     - The f0 arithmetic was off (R'x/Rx of 1.03 to 1.04, 1.75% of f0 per degree of lag,
       3.5 degrees of lag at 100 MHz GBW).
     - minor
     - R'x/Rx at most 1.05, GBW at least 120 MHz.
     - Rows ``f0_ratio`` and ``tune``; ``make errterms`` compares Eq. (10) and (15) of the
       reference paper with the whole cell.
   * - R10
     - No bench was named for the stretch rows.
     - minor
     - Benches ibmon and f0temp.
     - Rows ``ibmon`` and ``f0_temp``.
   * - R11
     - Repeated loop HBTs load the loop nodes and the collector node; the magnitude row
       fails at 1.13 to 1.26 dB.
     - major
     - Loop HBTs at one instance, offset moved to dcservo, every Rx-path pole kept high.
     - Row ``mag_err``; row ``f0_ratio``.
   * - R12
     - A mismatched z copy ratio was expected to spread f0 by 13% at 3 sigma.
     - major
     - The copy ratio enters alpha and R'x alike (Iz = k*Ix, Ix at DC = 2*IB/k), so f0
       does not follow it. A mismatched ratio still shifts the loop offset, which the
       servo nulls.
     - Project row ``f0_ratio_mismatch`` (30 samples at tt); row ``offset``.
   * - R13
     - Breaking the loop at the CMFB's inner nodes leaves a second common-mode loop closed,
       so pm_cm would pass or fail regardless of the real margin.
     - major
     - pm_dm and pm_cm are measured by injection at the aop/aon to outp/outn break.
     - Rows ``pm_dm`` and ``pm_cm``.
   * - R14
     - After a supply ramp with power-down held, nothing charges the outputs and summing
       nodes, so the first wake puts up to 2.6 V across the x follower.
     - major
     - In power-down each output and summing node is held at its own input pin by a
       transmission gate.
     - Row ``hbt_vce`` (tran bench: supply ramp, then the first wake).
   * - S1
     - The servo's correction current, if biased from a fixed current, is a different
       share of the stack current at each code: sized for code 7 it starves the stack at
       code 0, sized for code 0 it covers only about 4 mV at code 7.
     - major
     - The servo's steering pair runs from an IB copy of biasdac (ibs), and the conveyor
       copies the trim current into the stack at a fixed ratio, so the correction range
       is the same share at every code.
     - Project rows ``offset_code0`` and ``offset_code7`` (offset bench, 30 samples).
   * - S2
     - After a long power-down the servo's integrating capacitor has leaked (0.6 V in 1 s
       at ff, 85 C), and a short wake cannot re-null the offset.
     - major
     - The integrator is preset to its balance point in power-down (D3), so no held state is
       relied on; the servo nulls the offset again over some hundred microseconds after each
       wake.
     - Project row ``vod_dc_wake``; stretch row ``servo_droop``.
   * - S3
     - With the CMFB sense resistors tied to the op-amp's own outputs inside the block, the
       common-mode probe does not break the CMFB loop.
     - major
     - The sense inputs are ports of opamp (senp, senn) and palm_core ties them to the
       cell outputs, on the far side of the probe.
     - Row ``pm_cm``.
   * - S4
     - The binding rows are specified on extracted transistors, and a schematic-only
       configuration can pass a magnitude row that the drawn cell would miss.
     - major
     - The conveyor pair, the op-amp and the capacitor pair are drawn, each with its own
       configuration of kind analog, and palm_core uses their extracted netlists.
     - drc, lvs and pex in signoff/cpair.toml, signoff/cccii_pair.toml and signoff/opamp.toml;
       every row of signoff/palm_phase.toml.
   * - D1
     - With chgtol at 1e-16 the fast_hot tran run went through and read 1.575 V of Vce on the
       P half's x follower 2.4 us after the first wake. In steady state the cccii bench read
       0.18 V (input follower) to 1.43 V (x follower) at fast_hot.
     - major
     - An NMOS cascode with its gate on vdd holds the x follower's collector about VDD/2 above
       x, and an HBT cascode with its base on the stack top holds the input follower's
       collector one Vbe above its emitter. The tran run goes through at every corner with a
       step of at most 1/200 of the tone period.
     - Row ``hbt_vce`` (tran bench, every corner); project rows ``hbt_vce_min`` and
       ``hbt_vce_steady`` (cccii bench, every corner).
   * - D2
     - In the f0 bench over 30 samples at tt, nine samples needed ngspice's transient start
       and one solved to a second DC state (one summing node at 0.12 V). The spare pair's
       gate did not follow VDD/2, so a low summing-node sample handed it part of the F tail.
     - blocker
     - The spare pair's gate (vsp) follows the input common mode, 0.41 to 0.48 V under it; a
       lift, off in normal operation, raises a summing node that falls under vref (0.25 to
       0.38 V under the input common mode); the CMFB reference takes G = 0.5 of the summing
       nodes. Starting guesses cover every net (``make nodesets``), so every sample solves by
       Newton.
     - Row ``startup`` (start-up bench, every corner); project rows ``startup_mismatch``
       (start-op bench, 30 samples at tt), ``f0_ratio_mismatch`` and ``mag_err_mismatch``
       (30 samples at slow_cold); ``make startup-sweep`` (30 samples at every corner,
       doc/startup_sweep.md).
   * - D3
     - After the supply ramp the servo's integrator sat at a rail: vod -136 mV at fast_hot,
       10 us after the first wake.
     - major
     - The integrator is preset to its balance point in power-down, which covers the supply
       ramp. Each wake's output excursion still drags it 0.4 V, and a preset held past the
       wake moved the gain inside the wake window (design notes), so the DC of vod 10 us
       after the first wake is not met. The steering range is plus and minus 43.75% of the
       stack current, 27 to 48 mV of trim.
     - Project row ``vod_dc_wake`` (tran bench, every corner); stretch row ``servo_droop``
       (droop bench, fast_hot).
   * - D4
     - Magnitude error 0.64 dB at code 3 and 0.92 dB at code 7 at slow_cold on the
       schematic, with the op-amp's GBW at 208 to 235 MHz.
     - major
     - Pairs S and F at 72/0.45 um and 270 uA each; GBW 261 to 304 MHz on the extracted
       op-amp. Every binding row runs on the extracted conveyor pair, op-amp and capacitor
       pair.
     - Row ``mag_err``; project rows ``mag_err_code0`` and ``mag_err_code7``; the op-amp's
       own ``gbw`` row (signoff/opamp.toml).
   * - D5
     - The f0 ratio read 0.899 to 0.915 against 0.955 from the conveyor's own terms.
     - minor
     - ``make errterms`` shares out the deficit at tt: alpha 1.75%, R'x over Rx 2.76%, the
       paper's gain terms 0.07%, and the rest of the cell (op-amp lag, z-mirror pole,
       wiring) 4.82%, for an f0 ratio of 0.909. No sizing change was made for f0: the
       repairs of D1 and D4 and the layout fixed the conveyor and the op-amp first.
     - ``make errterms``; row ``f0_ratio``; stretch row ``f0_temp``.
   * - D6
     - benches/fixture.inc set .nodeset on three nets that did not exist.
     - minor
     - benches/nodesets.inc is generated from the nets of the project's own subcircuits in
       the runs of the nodes bench; the guesses in the fixture name nets of palm_phase and
       palm_core.
     - Every run log of the whole CI run is free of "Nodeset on non-existent node".
   * - D7
     - Whole-cell transients took 9 to 12 ms a step, and the first CI run used 33
       CPU-minutes.
     - minor
     - Operating points start from the fitted guesses and solve by Newton; the crossing
       corners and the full start-up sweep are make targets with recorded results.
     - README: the last CI run took 24 minutes on 8 cores.
   * - T1
     - In the unlocked state 5A is not a command: 5A C3 81 sent again from there leaves the
       controller locked and every output at 0, where its user guide said that a 5A always
       arms the key.
     - major
     - The user guides (rtl/README.md, datasheet) now say that 5A locks an unlocked
       controller and that a key sent again must be sent twice; the logic is unchanged,
       because a relock on any word that is not a command is the safe side.
     - Logic bench: a wrong command word relocks, then normal operation after reset.
   * - T2
     - A locked controller or pd left high both read 0 mV of offset (an open pad, or both
       outputs held at the divider), so a part whose test mode never turned on passes.
     - major
     - The tester's procedure keeps pd low, proves the key with the bias monitor (84, the
       pad current against IB within 3%) before the offset, and requires each pad reading
       within 0.1 V of VDD/2.
     - Datasheet, Test mode; ibmon bench (84 through the controller); logic bench (wrong
       keys leave the pad undriven).
   * - T3
     - With a test state set, pd high left the short's divider on: about 12 uA against the
       0.3 uA power-down row.
     - minor
     - The datasheet asks you to leave the test mode (80) before power-down. Forcing the
       tm_short and atb_en level shifters by the cell's power-down was tried: it held the
       power-down current at 0.035 uA at fast_hot with the test state on, but mismatch
       sample 22 at slow_cold then found no operating point in the acmm bench, so it was
       taken back.
     - Datasheet, Test mode; ipd bench (test state off).
   * - T4
     - Without a reset at power-up the flip-flops can hold a state that no command gives,
       such as outp on the pad without the input short.
     - minor
     - rst_n must be held low until dvdd and clk are stable, as a chip's power-on reset does;
       the user guides say so.
     - Reset test (every output known after reset, with the serial inputs unknown).
   * - T5
     - The serial port's timing was given only as sck at most clk/4; a 10 ns sck pulse at
       50 MHz lost the key frame in about half of the clk phases.
     - minor
     - A timing table in clk periods in rtl/README.md and the datasheet.
     - The co-simulated offset and ibmon benches drive the port with sck at clk/4 and
       every other time above its minimum.
   * - T6
     - The datasheet asked for a 1 ms wait after 81, which no run showed.
     - minor
     - The procedure asks for the 1.9 ms that the offset bench waits.
     - offset bench (outp read 1.89 ms after 81, 30 mismatch samples).
   * - U1
     - Documents gave the ideal f0 as the cell's (8 to 11% high), left power-down input level
       open (0 V gives Q5 3.04 V Vce).
     - minor
     - Both state the deficit and VDD/2 inputs in power-down.
     - Row ``tune``; datasheet, Operating conditions.
