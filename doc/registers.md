# tickcleantx: logic and registers

tx_core is the transmitter's digital side. It sends the data to the 16:8 stage, trains the
interpolator code (pi_code) and the duty trim code (dcc), and keeps the alignment loop running
in mission. Everything except the sampler's packing runs on ck0's clock tree. The word domain
(the APB port, the loop, the duty calibration and the data source) advances on a word enable
that toggles at every ck0 rise, so it moves at the ck0 rises where word_clk rises, once a word.
word_clk = ck0 / 2 is a register output for the bench's word source and clocks nothing inside.

## Ports

| port | dir | width | description |
|---|---|---|---|
| ck2 | in | 2 | {ck180, ck0} from the interpolator, 2 GHz. ck180 rises 250 ps after ck0 |
| rst_n | in | 1 | asynchronous reset, active low |
| word | in | 16 | data word, bit 0 sent first. Launch it on word_clk's rise; it is registered at the next one |
| word_clk | out | 1 | ck0 / 2, 1 GHz, high in reset |
| psel, penable, pwrite | in | 1 each | APB control, sampled at the ck0 rises where word_clk rises |
| paddr | in | 8 | register byte address |
| pwdata | in | 16 | write data |
| prdata | out | 16 | read data, valid while psel is high and pwrite is low |
| early | in | 1 | bbpd decision, 1 when the replica leads ck8 |
| smp_q | in | 1 | sampler decision at the pad |
| smp_ck | in | 1 | sampler clock, 0.97 GHz |
| d | out | 8 | mux inputs. d[2k] feeds mux E window k and d[2k+1] mux O window k |
| pi_code | out | 7 | interpolator code, binary |
| dcc | out | 5 | duty trim code, 0 to 16 |
| status | out | 9 | status flags (see below) |

The APB port has no wait states and no error response. A write takes effect on the rising
edge of the access phase (psel and penable high). Reads are combinational from paddr.

## Clocks and reset

rst_n is asserted asynchronously into every domain. Two ck0 flops release it, so every ck0
register leaves reset at the second ck0 rise after rst_n rises, as soon as ck0 runs. The word
enable is low in reset, so the first ck0 rise after the release takes the first data word into
the 16:8 stage, and the next one is the first word edge. The first bit leaves d 750 ps after
the release (on ck180's rise). The smp_ck domain has its own three-flop synchroniser. Every
output is defined while rst_n is low, with no clock running.

| parameter | default | sets the reset value of |
|---|---|---|
| MANUAL | 0 | CTRL.manual. With 1, tx_core leaves reset in the manual step with status 0x09 |
| MAN_PI | 0 | MAN_PI, the loop's code and pi_code |
| MAN_DCC | 8 | MAN_DCC, the duty trim's code and dcc |
| PRBS_ORDER | 7 | CTRL's PRBS order (7, 15 or 31) |
| BIAS_WAIT | 1000 | BIAS_WAIT, in word cycles |

These tx_core parameters let a bring-up that never writes a register start in manual mode at
chosen codes. The defaults are the product's reset values.

## Training

After reset, tx_core steps through bias wait, alignment, duty calibration and mission. The step
in progress is readable in STATUS[14:12].

| step | code | what happens | ends when | time-out | flag on time-out |
|---|---|---|---|---|---|
| bias wait | 0 | loop open, pi_code walks to MAN_PI and dcc follows MAN_DCC | BIAS_WAIT word cycles have passed and pi_code shows MAN_PI | none | none |
| align | 1 | loop closed, starting from MAN_PI | a block of 64 updates after lock is complete | ALIGN_TIMEOUT | 4 |
| duty calibration | 2 | loop closed, all ones, 1010 and 0101 sent, dcc stepped from MAN_DCC | the better code of the bracketing pair is found | DUTY_TIMEOUT | 5 |
| mission | 3 | loop closed, data source on d | a retrain write | none | none |
| failure | 4 | loop stays closed, data source on d | a retrain write, if alignment passed | none | none |
| manual | 5 | loop open, pi_code walks to MAN_PI, dcc = MAN_DCC | CTRL.manual cleared and pi_code shows MAN_PI | none | none |

A time-out is counted in units of 256 word cycles from the start of its step and acts one word
after the count reaches it, and a value of 0 turns it off. The bias wait also ends one word after
its count, or once pi_code has walked to MAN_PI if that comes later, so that alignment starts
from the start code itself. The defaults are 78 units (20.0 µs) for alignment and 781 units
(199.9 µs) for duty calibration. The bias wait defaults to 1000 word cycles (1 µs). The lock time is the time
from the release of rst_n to the rise of status bit 0. A training that ends in the failure step
never raises bit 0 without a retrain write. The model bench then stops the stand-ins, runs
tx_core on to 1100 µs after reset, and prints that time as `lock_time_us` with
`lock_time_is_lower_bound = 1`, together with the status (`training_status`), the trim code
(`training_dcc`) and the time at which the failure was seen (`training_stop_us`).

### Alignment loop

early is synchronised by two flops on ck0 and taken once per word cycle, which is every other
bbpd decision. One decision per word cycle keeps the loop in the word domain, and the
skipped decision is one 2 GHz cycle from the kept one, so little information is lost. Sixteen
decisions give one vote: 9 or more early move the code up by one (the replica later), 7 or
fewer move it down by one, and a tie of 8 moves nothing. The code wraps 127 to 0 and 0 to 127.
An update every 16 ns gives a slew of 0.24 ps/ns.

Each vote moves the code one word after it is taken, and the block's sum, its rounding and the
base add take a word each, so trained_valid rises three words after the 64th update. The loop
counts reversals of direction and declares lock after CAL_CFG.lock_reversals of them
(8 by default). From lock on, the loop averages each block of 64 updates and reports the
rounded mean in PI_TRAINED. The mean is taken over offsets from the block's first code, so a
loop dithering across 127 and 0 reports a code next to the wrap. The align step ends when the
first block after lock is complete. Since the bbpd null repeats every ck8 period (32 codes), the
loop may lock on any of the four nulls of the interpolator's turn.

### Duty calibration

The data source is replaced by 1010 (word 0x5555) and then 0101 (word 0xAAAA). For each
pattern, the first 4 sampler bytes are discarded to flush the pipeline, then the ones in the
next N = 97 · 2^k samples are counted, with k from CAL_CFG (3 to 9, 3 by default, so N = 776).
The difference, ones(1010) minus ones(0101), is positive when the even UI is the longer one.
A positive difference moves dcc up by one and a negative difference moves it down. The step
ends with the flag for mission when the difference is 0, or when its sign changes between two
codes, in which case dcc is set to the code of the pair with the smaller difference. A code that
would go above 16 or below 0 ends the step in the pinned flag (bit 6), never in mission. Each
code takes about 1.7 µs at k = 3.

Before the first 1010 count, the calibration sends all ones (word 0xFFFF) and counts the ones
in N samples the same way, once per calibration. A live pad reads all ones, while a stuck
sampler, random decisions, a dead driver or a missing iref do not. The step ends in the
dead-output flag (bit 7), never in mission, when this count is below 95 % of N (737 of 776 or
fewer at k = 3), or when a 1010 or 0101 count lies below N/4 or above 3N/4 (outside 194 to 582
at k = 3), which includes a count of 0 or of N. The all-ones count, with its 4 discarded bytes,
adds 101 bytes of samples (about 0.83 µs at k = 3), and reads back in COUNT_ONES.

A write of 1 to RETRAIN starts duty calibration again from the current dcc, with its all-ones
count. Mission drops for its length, and the alignment loop stays closed.
A retrain is accepted in mission and in failure, provided alignment has passed.

### Manual mode

Setting CTRL.manual skips training from any step. The loop opens, pi_code walks to MAN_PI, dcc
shows MAN_DCC (values above 16 act as 16), and status bits 0 and 3 are set. A tx_core built with
MANUAL = 1 is in this step from reset, with pi_code and dcc at the built codes from the start.
The data source runs from reset whether or not manual mode is set. When you clear CTRL.manual,
alignment starts from MAN_PI without a bias wait, as soon as pi_code shows MAN_PI.

A write to MAN_PI in manual mode (or in the bias wait) does not move pi_code in one step. The
bus walks to the new code as described under Code bus timing, and a new write during a walk
turns it from the code it has reached.

## Data path

The data source is PRBS7 by default (PRBS_ORDER), with PRBS15 and PRBS31 selectable in CTRL.
Each sequence starts from the all-ones state after reset and restarts from it when the order is
changed.

| order | polynomial | sequence |
|---|---|---|
| PRBS7 | x^7 + x^6 + 1 | b[n] = b[n−6] ⊕ b[n−7] |
| PRBS15 | x^15 + x^14 + 1 | b[n] = b[n−14] ⊕ b[n−15] |
| PRBS31 | x^31 + x^28 + 1 | b[n] = b[n−28] ⊕ b[n−31] |

Word bit i is b[16k + i]. Bits 0 to 7 of a word go out in the first 2 GHz cycle and bits 8
to 15 in the second. The 16:8 stage takes a word at the ck0 rise between two word edges, half a
word after its launch. d[3:0] (windows 0 and 1) is launched on ck180's rise and d[7:4]
(windows 2 and 3) on ck0's rise.

## Code bus timing

The interpolator captures all seven pi_code bits on ck0, and the code must arrive 80 to 410 ps
after the ck0 rise before the capturing one. It must change by at most one code at a time and
hold each code for at least two ck0 cycles. Because ck0 comes from the interpolator and clocks
tx_core, a larger step could cost the word domain a ck0 cycle.

pi_code therefore walks to the code asked for (the loop's code, which follows MAN_PI while the
loop is open) by one code at a time, the short way round the 128-code turn, and holds each code
four ck0 cycles. The loop itself moves one code every 16 words, well inside that rate. A walk of
n codes takes 2n ns, so the longest walk, 64 codes, takes 128 ns. Reset is not walked, and
pi_code takes the MAN_PI parameter at once while rst_n is low, so the bus is valid before ck0
runs. dcc is not walked.

tx_core launches pi_code and dcc from ck0 flops on the same tree as the word domain. The pi_code
flops copy the walk's register, which is a cycle ahead of them, and drive nothing but the port.
The bus then arrives one clock-to-output after ck0. The flow's SDC asks for 85 to 410 ps, 5 ps
inside the window's start, and its hold repair pads the fast path up to the 85 ps floor.

## Status bits

| bit | name | set when |
|---|---|---|
| 0 | mission | training ended on its codes, or manual mode is on. The data source is on d |
| 1 | aligned | the align step ended with a trained code |
| 2 | duty_done | duty calibration ended on a code |
| 3 | manual | manual mode is on |
| 4 | align_timeout | the align step timed out |
| 5 | duty_timeout | duty calibration timed out |
| 6 | duty_pinned | duty calibration needed a code below 0 or above 16 |
| 7 | dead_output | the all-ones count read under 95 % ones, or a 1010 or 0101 count lay outside 25 to 75 % |
| 8 | smp_lost | a sampler byte was lost in the clock crossing (BYTES_LOST is not 0) |

Bits 4 to 7 end training in the failure step, and bit 0 stays low there. A retrain write, which
is accepted once alignment has passed, clears bits 5 to 7 for the new duty calibration. The
status output is registered at the word edges.

## Register map

Addresses are byte addresses. Unlisted addresses read 0, and writes to them and to read-only
registers are ignored. A parameter named beside a reset value sets it, and the value given is
that parameter's default.

| address | name | access | bits | reset | description |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] manual, [2:1] prbs, [3] source | 0x0000 (MANUAL, PRBS_ORDER) | prbs: 0 PRBS7, 1 PRBS15, 2 PRBS31 (3 acts as PRBS7). source: 0 PRBS, 1 word input |
| 0x04 | MAN_PI | rw | [6:0] | 0 (MAN_PI) | pi_code in manual mode, and the loop's start code. pi_code walks to a written value at 2 ns a code |
| 0x08 | MAN_DCC | rw | [4:0] | 8 (MAN_DCC) | dcc in manual mode, and the calibration's start code |
| 0x0C | RETRAIN | wo | [0] | 0 | writing 1 starts a duty retrain. Reads 0 |
| 0x10 | BIAS_WAIT | rw | [15:0] | 1000 (BIAS_WAIT) | bias wait in word cycles |
| 0x14 | ALIGN_TIMEOUT | rw | [15:0] | 78 | align time-out in units of 256 word cycles, 0 for none |
| 0x18 | DUTY_TIMEOUT | rw | [15:0] | 781 | duty calibration time-out in units of 256 word cycles, 0 for none |
| 0x1C | CAL_CFG | rw | [3:0] k, [15:8] lock_reversals | 0x0803 | N = 97 · 2^k samples a count (k below 3 acts as 3, above 9 as 9), reversals to lock |
| 0x20 | STATUS | ro | [8:0] status, [14:12] step | 0 (0x5009 with MANUAL = 1) | status bits and the step in progress |
| 0x24 | PI_CODE | ro | [6:0] | 0 (MAN_PI) | the loop's present code, to which pi_code walks |
| 0x28 | PI_TRAINED | ro | [6:0] code, [14] locked, [15] valid | 0 | mean of the last block of 64 loop updates, rounded, and the loop's lock |
| 0x2C | DCC_CODE | ro | [4:0] | 8 (MAN_DCC) | present duty trim code |
| 0x30 | COUNT_1010 | ro | [15:0] | 0 | ones counted with 1010 at the last measured code |
| 0x34 | COUNT_0101 | ro | [15:0] | 0 | ones counted with 0101 at the last measured code |
| 0x38 | COUNT_SAMPLES | ro | [15:0] | 0 | samples in each of those counts (N) |
| 0x3C | BYTES_LOST | ro | [15:0] | 0 | sampler bytes lost in the crossing since reset, saturating |
| 0x40 | COUNT_ONES | ro | [15:0] | 0 | ones counted with the all-ones word at the calibration's start |

## Driving tx_core from a testbench

Drive ck2 with ck0 rising every 500 ps and ck180 250 ps after it, early once per 2 GHz cycle,
and smp_ck at 0.97 GHz with smp_q changing after each rise. After releasing rst_n, write
BIAS_WAIT, MAN_PI (the start code) and, if needed, CAL_CFG during the bias wait, then wait for
status bit 0 or any of bits 4 to 7. tests/logic/test_tx_core.py does this with the model's
stand-ins.

The co-simulation wrapper rtl/tx_cosim.sv runs tx_core in ngspice with no register bus. It
passes MANUAL, MAN_PI, MAN_DCC, PRBS_ORDER and BIAS_WAIT down to tx_core, so a lane built with
MANUAL = 1 sends from reset in manual mode at the trained codes. The code bus is delayed by
TCO_CODE_PS and every other output by TCO_D_PS. They default to 215 and 185 ps, the routed
logic's slowest clock-to-output at the slow corner with the 5 % derate (bench `flow` at
3576557, 214.07 and 184.55 ps, rounded up). benches/cosim/cosim.py builds it with those figures
for the lane, and with the fastest at the fast corner (96 and 68 ps, rounded down from 96.78
and 68.64 ps) for the co-simulation check. tx_cosim's output vector carries status[7:0] only,
so smp_lost (bit 8) is not seen in ngspice.

## Verification

`python3 benches/logic/logic_bench.py` at e722149 runs the cocotb tests of every module on
Icarus and printed `tests = 78` and `failures = 0` (80.1 CPU seconds). The tx_core and code walk
cases drive the model's bbpd and sampler stand-ins with tests/cases/params_tt.json, the
transistor set at tt that the lane bench wrote, whose bbpd turns lie at codes 10.5, 42.5, 75.5
and 107.5. Their results in that run:

| case | result |
|---|---|
| lock from code 0, 64, 127 (bias wait 100 words) | aligned 1.52, 1.49, 1.50 µs after reset at trained codes 11, 76, 11 |
| duty calibration from dcc 8 | mission 5.65 µs after reset at dcc 9, count differences 8 and −7 at codes 8 and 9 |
| even-to-odd shifted to +3 ps or more at every code | pinned flag at dcc 16, status 0x42, no mission |
| smp_q stuck at 0 | dead-output flag 2.28 µs after reset, status 0x082, all-ones count 0 of 776, no mission in the next 2000 words |
| smp_q stuck at 1 | dead-output flag 3.95 µs after reset, status 0x082, all-ones, 1010 and 0101 counts 776 of 776, no mission |
| smp_q random (seed 7) | dead-output flag 2.28 µs after reset, status 0x082, all-ones count 358 of 776, no mission |
| drift of ±5 % of vdd over 4 µs in mission (16.0 ps pp) | codes 8 to 14, replica at most 6.84 ps from the bbpd null |
| sampler answer of period 97 with 37 ones, one on the all-ones word | 296 and 296 ones of 776 samples (k = 3), 592 and 592 of 1552 (k = 4), all-ones counts 776 and 1552, no byte lost |
| manual mode by register writes | dcc 5 at once, pi_code walked from 0 to 40 within 88.4 ns of reset release, PRBS7 at d 4 cycles of 2 GHz after it |
| code bus | 46 changes, every one at ck0's rise |
| MAN_PI write down across a seam | 66 to 61 in 5 steps of one code, each code held 4 ck0 cycles or more, every change at ck0's rise |
| MAN_PI write up across two seams | 30 to 67 in 37 such steps, 72.0 ns from the first change to the last |
| MAN_PI writes through the wrap | 125 to 2 and 2 to 125 in 5 such steps each |
| second MAN_PI write during a walk | from 20 toward 40, turned at 32, down to 10 in 34 such steps |
| manual mode set from mission | trained code 11 to MAN_PI 55 in 44 such steps |
| start write in the bias wait (bias wait 20 words) | 0 to 76 in 52 such steps down through the wrap, alignment started at code 76 after 105 word cycles |
| reset during a walk | pi_code at its reset value 10 ps after rst_n fell, with no ck0 edge |
| word enable | 1205 changes of word_en and of word_clk over 600 words, every one at a ck0 rise; the loop's state, the PRBS state, the sequencer's count and a register change only where word_clk rises |
| reset release | the word domain leaves reset at the second ck0 rise after rst_n (rst_n 130, 370 and 499 ps after a ck0 rise) |
| first bit | d first changes 750 ps after the word domain's release, carrying PRBS7 from bit 0 |
| built with MANUAL = 1, MAN_PI = 45, MAN_DCC = 3, PRBS_ORDER = 15, BIAS_WAIT = 40 | codes 45 and 3 with status 0x09 in reset and at every ck0 rise of 2 µs, the registers read those values, PRBS15 on d from bit 0 (first change 750 ps after the release), alignment from 45 once CTRL.manual is cleared, one code at a time |
| tx_cosim, built with BIAS_WAIT = 8 and its default delays (185 and 215 ps) | first change of d 935 ps after the word domain's release, PRBS7 from bit 0, the code bus 215 ps after ck0 |
| tx_cosim, built with MANUAL = 1, 150 ps on d and 120 ps on the code bus | codes 37 and 5 and status 0x09 from the start, first bit on d 900 ps after the release |

The walk cases fail on the logic before the walk (7 of 7 at 63d134c), and the three dead-output
cases fail on the logic before the flag (5b300d8), where each reached mission with status 0x07
in 3.1 to 4.8 µs.

`python3 benches/cosim/cosim_check.py --corner tt` at e722149 runs tx_cosim in ngspice through
d_cosim at the routed slow pair (185 ps on d, 215 ps on the code bus) and the routed fast pair
(68 and 96 ps). It measured a launch delay of 194.5 and 77.5 ps on d, a code bus arrival of
224.0 to 224.5 and 105.0 to 105.5 ps after ck0 (inside 85 to 410 ps), pi_code climbing 0 to 5
one code at a time, the manual codes 37 and 5 with status 0x09 from reset, the first bit on d
944.5 and 827.5 ps after the word domain's release, and 2192 bits of PRBS7 with no error at
each pair (35.8 CPU seconds).

`signoff sim signoff/tickcleantx.toml lane --corner tt` at e722149, with tx_core built in
manual mode at the routed 185 and 215 ps and tx_lane run for 12 ns, put the first compared bit
(PRBS7 bit 4) at the pad at 3.261 ns (3.386 ns with every wire load doubled), with 0 errors
over 129 bits at both points and pi_code and dcc never off the manual codes (49 and 9, and 73
and 9 with every wire load doubled). The two points took 805.5 and 843.6 CPU seconds.

`make lane-prbs15` runs the transistor lane at tt with tx_core built in manual mode at the
trained codes (pi_code 49, dcc 9) sending PRBS15 from reset, and checks the far end against
PRBS15 (outside CI, its log in build/lane/tt_prbs15_run). At 8311d17, with the routed delays
(179 ps on d, 219 ps on the code bus), it gave 0 errors over 129 bits at the far end, bit 0 at
the pad at 3.01 ns and the first compared bit at 3.26 ns, a far-end eye of 181.1 mV and
0.808 UI, 434.4 mVppd near-end swing and 1.72 ps of near-end jitter, with pi_code and dcc never
off the manual codes (772 CPU seconds).

`yosys` with read_slang and `synth -top tx_core` maps the logic at 3576557 with no latch and no
problem from `check -assert` (636 flops).
