# Tuning logic

tune_ctrl finds the DAC code at which the master oscillator runs at the target frequency, and holds that code on the filter. It counts both edges of both quadrature master clocks over a fixed window of the 25 MHz reference, searches the code by successive approximation, and then picks the nearer of the last two codes. The RTL is rtl/tune_ctrl.sv (synthesisable SystemVerilog), and rtl/tune_ctrl_cosim.sv is its view for ngspice's d_cosim.

## Ports

| port | direction | function |
|---|---|---|
| clk_ref | in | 25 MHz reference clock |
| rst_n | in | asynchronous reset, active low, released on clk_ref |
| tune | in | a rising edge starts a new search while auto is high |
| auto | in | high: the logic sets the code; low: code follows code_in |
| code_in[4:0] | in | code used while auto is low and after a time-out |
| m_clk_i, m_clk_q | in | quadrature master clocks from the squarers |
| code[4:0] | out | DAC code of the filter and the master |
| done | out | high once a search has ended with a code |
| master_en | out | high while the master must run |

tune, auto and code_in pass through two-flop synchronisers, so they can come from any clock domain.

## Parameters

| parameter | default | meaning |
|---|---|---|
| WINDOW_CYCLES | 28 | clk_ref cycles in one counting window (1.12 us) |
| SETTLE_CYCLES | 8 | clk_ref cycles between a code change and the next window (320 ns) |
| START_WINDOWS | 5 | windows at code 16 before the search gives up |
| AGREE_COUNTS | 8 | largest difference of two start windows that still agree |
| TARGET | 222 | count at the master frequency that puts the filter at 50 MHz: 4 edges x 50 MHz x 1.12 us x 0.9907, the ratio of the running master (49.33 MHz at code 14) to the filter in hold (49.79 MHz at code 14) at tt_1v20_27 |
| TARGET_0 to TARGET_3 | TARGET | targets for code[4:3] = 0 to 3 |

One count is 1/222 of the target, or 0.45 %. The four table targets let the master-to-filter ratio follow the code, and each entry must fit the count's 11 bits.

## Operation

A search starts when reset is released with auto high, when auto rises, and on a rising tune. The logic raises master_en, sets the code to 16 and waits SETTLE_CYCLES so that the bias lines and the master's amplitude settle. It then counts windows at code 16 until two successive windows agree within AGREE_COUNTS and lie above half the target. The second of them is the first decision of the search.

Each decision keeps the trial bit when the count is at or under the target, because a higher code gives more Gm, a faster master and a larger count. The next bit is then set and counted after the settling interval. After the fifth decision the search has two neighbouring codes, one at or under the target and one above it. One more window counts the code not yet counted, and the code whose count lies nearer its target is kept (the lower code on a tie). done then rises, the code is held and master_en falls, so the master draws no current in hold.

With the target above the count at code 31 the search ends at 31 without the last window. With the target below the count at code 0 it ends with a choice between codes 1 and 0.

| step | clk_ref cycles |
|---|---|
| reset release, synchronisers | 2 to 4 |
| settling, two start windows | 8 + 2 x 29 |
| four more decisions | 4 x 37 |
| choice of the nearer code | 37 |
| total | about 255, or 10.2 us |

A master that starts late adds whole windows to the start, up to START_WINDOWS in all.

## Special cases

When auto is low, code follows code_in (through its synchroniser), done is low and master_en is low, whatever state the search was in. A search that sees no two agreeing windows within START_WINDOWS windows (a dead master, or one later than about 5.5 us) times out. It then lowers master_en, leaves done low and passes code_in until the next rising tune or auto. A rising tune in the middle of a search restarts it from code 16.

## Clock domains

Each of the four master edges drives a 4-bit Gray counter in its own clock domain. clk_ref samples the four counters through two flip-flops and adds the difference from its previous sample to the window count. A Gray code changes one bit per edge, so a sample taken during a change is off by one count at most. Four bits allow 15 edges of one kind per reference cycle, or a master up to 375 MHz.

The master-domain counters are reset by the synchronised reset. It is released while master_en is low and the master is stopped, so no master edge meets the release. The counters are never reset between windows, since only differences are used.

## d_cosim view

tune_ctrl_cosim wraps tune_ctrl in one input vector and one output vector, because ngspice's code generator reorders separate ports. The bit order is given in rtl/tune_ctrl_cosim.sv. `make rtl` compiles it with `iverilog -g2012` into build/rtl/tune_ctrl_cosim.vvp, which a deck loads with

    .model logic d_cosim simulation="ivlng" sim_args=["build/rtl/tune_ctrl_cosim.vvp"]

tune_ctrl_cosim passes no parameters, so the view always carries the product's own target. ngspice loads ivlng.so and ivlng.vpi from /usr/local/lib/ngspice.

## Verification

| check | command | what it shows |
|---|---|---|
| logic bench | `make logic`, or `signoff sim signoff/outgmc7.toml logic` | logic.failures, logic.unknown_outputs |
| d_cosim check | `make cosim` | the wrapper's bit order, the code and lock time in ngspice |
| flow | `make flow`, or `signoff sim signoff/outgmc7.toml flow` | flow.setup_slack_ns, flow.hold_slack_ns, flow.drc_violations |
| planted fault | tests/faults/sar_decision_inverted.patch | the inverted keep decision fails logic_bench |

The logic bench (rtl/tune_ctrl_tb.sv, run by benches/logic.py) places tune_ctrl around a behavioural master whose frequency is f16 (1 + s x + q x²) with x = code - 16. f16 is drawn from 0.6 to 1.6 times 50 MHz, s from 1 to 4.5 % a code and q within ±s/40, so every law rises with the code. 240 laws are drawn from fixed seeds, with duty cycle, quadrature skew, a frequency lag of up to 40 ns after each code change, 10 ps of seeded jitter and a start delay of up to 1 us. Six fixed laws cover the extremes, and 40 more laws run against a table of targets (218, 221, 224 and 227). The bench computes the nearest code from the counts that the law gives at each code and accepts a neighbour only within two counts of it, because each window's count is the exact count rounded either way. It also checks the lock time against 15 us, the hold, a rising tune during a search and after done, auto lowered during a search and in hold, masters 2.5 and 3.5 us late, a master 12 us late and a dead one (time-out, done low, code equal to code_in), a search after a time-out and a reset during a search. The reset test drives every input unknown during reset and counts every output bit that is ever unknown or floating from then on.

The flow script (flow/run.sh with flow/config.mk and flow/constraint.sdc) takes tune_ctrl through the stock ORFS flow at $FLOW_HOME for ihp-sg13g2 into build/flow, with the slow and fast Liberty corners and a 5 % derate. clk_ref is constrained at 40 ns and each master clock at 10 ns, twice its design frequency, with the three clocks asynchronous to each other. The control inputs are false paths into their synchronisers. After the flow, flow/slack.tcl times the routed database with its extracted parasitics at each corner alone. flow/figures.py reads the slack, the detailed router's violation report and the count of the kit's minimal KLayout deck. The KLayout count is printed apart (flow.klayout_drc_violations), because the violations that remain are the deck's global density rules of a whole chip.

## Results

The figures below come from runs at commit 8e3ea82, whose RTL has the target 224 of the first plan; the target is now 222, and the logic bench at the current commit gives 0 failures and 0 unknown outputs (`make logic`). The logic bench and the d_cosim check simulate the RTL. The flow figures are from the routed layout of the stock flow with its own extracted parasitics, not from a sign-off extraction.

| figure | value | run |
|---|---|---|
| logic.failures | 0 | `signoff sim signoff/outgmc7.toml logic` (13 s) |
| logic.unknown_outputs | 0 | same |
| laws with the target below code 0, above code 31 | 19, 42 of 298 | same |
| worst lock time, master start at most 1 us | 11.40 us | same |
| worst lock time, master 3.5 us late | 13.72 us | same |
| flow.setup_slack_ns, slow corner | 9.010 ns | `signoff sim signoff/outgmc7.toml flow` (285 s on 2 cores) |
| flow.hold_slack_ns, fast corner | 0.104 ns | same |
| flow.drc_violations (detailed router) | 0 | same |
| flow.klayout_drc_violations (kit's minimal deck) | 10 | same |
| cells after synthesis, area | 1131, 17,053 um² | same |
| die | 255.7 x 255.7 um, 38 % utilisation | same |
| code passed with auto low, code_in = 11 | 11 | `make cosim` at commit a92f03e |
| code and lock time after auto rises, ideal 50 MHz master | 31, 8.64 us | same |

The ten KLayout violations are the global density rules of Activ and Metal1 to Metal5 and the filler coverage of Metal1 to Metal3, which judge a whole chip. The flow's metal fill lowered them from 14. The d_cosim check drives a master that does not follow the code, so its count equals the target at every code and the search ends at code 31. It shows the port order and the timing in ngspice, not the quality of the search.
