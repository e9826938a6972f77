# palm-phase real-number model

`palm_phase_model` (palm_phase.sv) stands in for the cell in chip simulations with Icarus Verilog (`iverilog -g2012`). Each half is the reference paper's CCCII+ with a floating capacitor to the opposite output, after "Dual-Output All-Pass Filter Employing Fully-Differential Operational Amplifier and Current-Controlled Current Conveyor" (Biolkova, Kolka, Biolek). The summing nodes follow their input pins, and the x current of each half flows from its output towards the input. Eliminating the states gives Eq. (8) of the paper for vod against vid:

    H(s) = (beta - R'x/(alpha*Rp) - s*(C+Cp)*R'x/alpha) / (1 + s*C*R'x/alpha),   R'x = rx_ratio*VT/(2*IB)

On top of Eq. (8) the model carries the large-signal x law of an emitter follower biased at 2*IB, Ix = 2*IB*(exp(vbe/VT) - 1) in series with R'x - Rx, a first-order pole on the z copy, one on the y-to-x drive, and the op-amp's lag as a first-order pole on the outputs. The model runs at a fixed step (the module parameter `time_step`, 0.25 ns by default). Each step solves the x law of both halves by Newton's method from the last solution, and the linear sections are advanced by the trapezoid rule (the capacitor) and by ramp-invariant first-order sections (the poles).

## Ports

Real values pass through the ports as `real`, which Icarus carries directly.

| port | direction | type | function |
|---|---|---|---|
| vinp, vinn | input | real, V | differential input |
| voutp, voutn | output | real, V | differential output, common mode equal to the input's |
| code[2:0] | input | logic | IB = (code+1)*Iref/8, times the DAC's error at that code |
| pd | input | logic | high powers the cell down |
| tm_short | input | logic | input short: the core's inputs sit at vdd_v/2, off the pins |
| atb_en | input | logic | test bus on |
| atb_sel[1:0] | input | logic | 00 outp, 01 outn, 10 bias monitor, 11 nothing |
| atb_v | output | real, V | voutp or voutn while the test bus shows an output, 0 otherwise |
| atb_i | output | real, A | IB of the present code, sunk by the pad in bias monitor, 0 otherwise |
| atb_driven | output | logic | 1 while the test bus drives the pad |

## Normal operation

The outputs are voutp = vcm + vod/2 + vos_v/2 and voutn = vcm - vod/2 - vos_v/2, where vcm is the common mode of the core's inputs. The even harmonics of the x law stay in the common mode, which the model holds at vcm, so vod shows only odd harmonics. A change of code takes effect at the next step, with the filter's state carried over.

The f0 of a code is the -90 degree point of the ideal cell, 2*IB/(2*pi*VT*C). The gain-error terms lower it as Eq. (15) of the paper gives, and the poles and the lag lower it further.

## Power-down, wake and test modes

While pd is high, the outputs and the summing nodes sit at the core's own inputs, so vod = vid with no filtering, and the test bus is off. When pd falls, the filter starts from that held state, and each output moves from the held value to the filtered one as exp(-t/wake_tau_s). An unknown pd or code counts as power-down. In input short, with pd low, the outputs settle to vdd_v/2 plus or minus vos_v/2. With pd high as well, they sit at vdd_v/2.

The test bus decodes atb_en and atb_sel alone, so tm_short is not needed for atb_v. The test-mode controller asserts both together.

## Parameters

You give the parameters in a text file of lines `name value`, with `#` starting a comment, and name it with `+params=FILE`. Every parameter has a default, which is the ideal cell, so the model runs without a file. A missing file, an unknown name, a name given twice, a line that is not `name value` and a value out of range each stop the run with a non-zero exit. The per-code names end in the code, `_0` to `_7`.

| name | default | meaning |
|---|---|---|
| temp_c | 27 | temperature of the file's figures, C |
| vdd_v | 3.3 | supply, V |
| iref_a | 2e-6 | reference current of the file's figures, A |
| c_f | 5e-12 | capacitor of each half, F |
| vos_v | 0 | differential output offset, V |
| wake_tau_s | 1.1e-6 | time constant of the wake, s |
| ib_a_k | (k+1)*iref_a/8 | IB that the bias DAC gives at code k, A |
| alpha_k, beta_k | 1 | current and voltage gains of the conveyor |
| rx_ratio_k | 1 | R'x over VT/(2*IB), at least 1 |
| rp_ohm_k | 1e15 | z-node resistance, ohm |
| cp_f_k | 0 | total z-node capacitance, F |
| zpole_hz_k, ypole_hz_k | 1e15 | z copy pole and y-to-x pole, Hz |
| lag_deg_k | 0 | op-amp phase lag at the code's ideal f0, degrees, below 90 |

The file's figures hold at its own temp_c and iref_a. You can run the model elsewhere with `+temp_c=C` and `+iref_a=A`. IB then scales with Iref, VT with the absolute temperature, every pole with IB, and Rp with 1/IB.

## Testbenches

| testbench | what it does |
|---|---|
| tb_f0.sv | finds each code's -90 degree point from a 0.5 mV tone, and prints `f0_hz_K = VALUE` and `f0_ideal_hz_K = VALUE`; `+code=K` runs one code |
| tb_tone.sv | writes vid and vod of a coherent tone to a file, for THD and spectra |
| tb_modes.sv | checks power-down, wake, input short and the test bus |

For example:

    iverilog -g2012 -o build/tb_f0 model/palm_phase.sv model/tb_f0.sv
    vvp build/tb_f0 +params=tests/cases/model/tt_estimate.params

tb_f0 settles, fits vod and vid over two cycles by least squares, and closes in on -90 degrees by false position on ln f, from a bracket of 0.8 to 1.25 times the ideal f0 widened by up to four octaves each way. It ends with `$fatal`, so vvp exits non-zero, when no bracket is found or the search does not converge to 0.01% of f0. The eight codes take about 10 s.

The long records (THD against amplitude, f0 against code and temperature, and a long spectrum) are run by `tclsh scripts/model_records.tcl thd|temp|spectrum|all PARAMS` and are kept in doc/model_records.md.

## Limits

The x law alone gives about half the THD of the transistor cell (0.11% against 0.24% at 10 mV peak at f0, top code). With the output common mode held, the x voltages of the two halves are opposite, and the differential x current is 4*IB*sinh(vbe/VT), whose third order is half that of one exponential driven by opposite currents. The op-amp, the z mirrors and the y-to-x stage are linear in the model.
