# tmctl, the test-mode controller

tmctl sets the test controls of palm-phase from a serial port. It runs on the 1.2 V digital supply (dvdd), on the 50 MHz system clock, and has 29 flip-flops. Every output comes straight from a flip-flop and is low after reset, which is the normal state: the inputs reach the core and the ATB pad is released. A tester unlocks the controller with a two-word key and then selects a test state with one command word.

## Ports

| port | direction | function |
|---|---|---|
| clk | input | system clock, 50 MHz nominal |
| rst_n | input | reset, low active; asserted at once, released on the second clk edge after rst_n rises |
| csn, sck, sdi | input | serial port, each synchronised by two flip-flops |
| tm_short | output | input short on |
| atb_en | output | test bus on |
| atb_sel[1:0] | output | test bus source: 00 outp, 01 outn, 10 ibmon |

## Serial port

The port works in SPI mode 0. A frame starts when csn falls and ends when csn rises, and sdi is sampled on each rising edge of sck, MSB first. A whole frame has exactly 8 bits. sck must run at clk/4 or slower, and csn must stay high for at least two clk periods between frames.

## Unlock and commands

The key is the word 5A followed by the word C3 in the next frame. Once unlocked, the controller takes these command words:

| word | state | tm_short | atb_en | atb_sel |
|---|---|---|---|---|
| 80 | normal, still unlocked | 0 | 0 | 00 |
| 81 | input short, pad shows outp | 1 | 1 | 00 |
| 82 | input short, pad shows outn | 1 | 1 | 01 |
| 84 | bias monitor, pad sinks IB | 0 | 1 | 10 |

Any other word, or a frame of other than 8 bits, locks the controller again and returns every output to 0. While locked, such a frame restarts the key, and a 5A arms it, also right after another 5A, so the frames 5A 5A C3 unlock. In the unlocked state 5A is not a command: it locks the controller, and the C3 after it finds the controller locked, so a test program that sends the key again must send it twice (5A C3 5A C3) or send a locking word first. Reset locks the controller and returns it to the normal state.

Hold rst_n low from power-up until dvdd and clk are stable (the chip's power-on reset). The flip-flops power up in any state, and without a reset the outputs can hold a state that no command gives, such as outp on the pad without the input short.

## Serial timing

The serial inputs are sampled on clk through two flip-flops, so every time below is counted in clk periods (20 ns at 50 MHz). A shorter time can lose a frame, which leaves the controller locked.

| parameter | minimum |
|---|---|
| sck high, sck low | 2 clk periods each |
| csn falling to the first sck rising | 1 clk period |
| last sck rising to csn rising | 2 clk periods |
| csn high between frames | 2 clk periods |
| rst_n rising to the first csn falling | 3 clk periods |

## Verification

`tclsh scripts/logic.tcl` runs two simulations in Icarus (iverilog -g2012) and prints their figures:

| figure | simulation | limit |
|---|---|---|
| x_outputs | tmctl_reset_tb.sv: output bits that are x or z at any clk edge from reset on, with the serial inputs unknown and then driven | 0 |
| failures | tmctl_tb.sv: failed checks of tmctl driving the real-number model palm_phase_model | 0 |

The bench drives a 1 MHz tone of 20 mV peak to peak into the model at code 3 and checks the effect of each state on the model. It gives the model the parameter file tests/cases/logic/offset.params, whose offset of 4 mV must appear as the difference of the pad voltages with outp and with outn. It prints a PASS or FAIL line for each check. Both simulations stop themselves after a fixed number of clk cycles, and the script fails when a compile or a run fails or a figure is missing.

`tclsh flow/run.tcl` places and routes tmctl with the stock OpenROAD flow on the ihp-sg13g2 platform, with the settings of flow/config.mk and the constraints of flow/constraint.sdc. It prints the routing DRC markers plus the antenna violations (violations), and the worst setup and hold slack over the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners with a 5% derate (setup_slack_ns, hold_slack_ns). Its work folder is $SIGNOFF_DIR, or build/h1/flow when that is unset.

tests/logic.test checks what both scripts read from their logs and reports.
