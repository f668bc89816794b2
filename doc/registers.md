# tickcleantx: logic and registers

tx_core is the transmitter's digital side. It sends the data to the 16:8 stage, trains the
interpolator code (pi_code) and the duty trim code (dcc), and keeps the alignment loop running
in mission. Everything except the sampler's packing runs in one word domain, clocked by
word_clk = ck0 / 2, which tx_core makes and puts out. The APB port, the loop, the duty
calibration and the data source all run on word_clk's rising edge.

## Ports

| port | dir | width | description |
|---|---|---|---|
| ck2 | in | 2 | {ck180, ck0} from the interpolator, 2 GHz. ck180 rises 250 ps after ck0 |
| rst_n | in | 1 | asynchronous reset, active low |
| word | in | 16 | data word, bit 0 sent first. Launch it on word_clk's rise; it is registered |
| word_clk | out | 1 | ck0 / 2, 1 GHz |
| psel, penable, pwrite | in | 1 each | APB control, sampled on word_clk's rise |
| paddr | in | 8 | register byte address |
| pwdata | in | 16 | write data |
| prdata | out | 16 | read data, valid while psel is high and pwrite is low |
| early | in | 1 | bbpd decision, 1 when the replica leads ck8 |
| smp_q | in | 1 | sampler decision at the pad |
| smp_ck | in | 1 | sampler clock, 0.97 GHz |
| d | out | 8 | mux inputs. d[2k] feeds mux E window k and d[2k+1] mux O window k |
| pi_code | out | 7 | interpolator code, binary |
| dcc | out | 5 | duty trim code, 0 to 16 |
| status | out | 8 | status flags (see below) |

The APB port has no wait states and no error response. A write takes effect on the rising
edge of the access phase (psel and penable high). Reads are combinational from paddr.

## Clocks and reset

rst_n is asserted asynchronously into every domain. It is released on ck0 after three flops,
and the word domain leaves reset two word cycles later, on a ck0 edge where word_clk falls, so
every word_clk rise sees a steady reset. The smp_ck domain has its own three-flop synchroniser.
While rst_n is low, word_clk stays low and every output except d is already defined. d is
cleared by the first ck0 edges in reset, so ck0 must run during reset.

## Training

After reset, tx_core steps through bias wait, alignment, duty calibration and mission. The step
in progress is readable in STATUS[10:8].

| step | code | what happens | ends when | time-out | flag on time-out |
|---|---|---|---|---|---|
| bias wait | 0 | loop open, pi_code follows MAN_PI and dcc follows MAN_DCC | BIAS_WAIT word cycles have passed | none | none |
| align | 1 | loop closed, starting from MAN_PI | a block of 64 updates after lock is complete | ALIGN_TIMEOUT | 4 |
| duty calibration | 2 | loop closed, 1010 and 0101 sent, dcc stepped from MAN_DCC | the better code of the bracketing pair is found | DUTY_TIMEOUT | 5 |
| mission | 3 | loop closed, data source on d | a retrain write | none | none |
| failure | 4 | loop stays closed, data source on d | a retrain write, if alignment passed | none | none |
| manual | 5 | loop open, pi_code = MAN_PI, dcc = MAN_DCC | CTRL.manual cleared | none | none |

A time-out is counted in units of 256 word cycles from the start of its step, and a value of 0
turns it off. The defaults are 78 units (20.0 µs) for alignment and 781 units (199.9 µs) for
duty calibration. The bias wait defaults to 1000 word cycles (1 µs). The lock time is the time
from the release of rst_n to the rise of status bit 0. A training that ends in the failure step
never raises bit 0 without a retrain write. The model bench then stops the stand-ins, runs
tx_core on to 1100 µs after reset, and prints that time as `lock_time_us` with
`lock_time_is_lower_bound = 1`, together with the status (`training_status`), the trim code
(`training_dcc`) and the time at which the failure was seen (`training_stop_us`).

### Alignment loop

early is synchronised by two flops on word_clk and taken once per word cycle, which is every
other bbpd decision. One decision per word cycle keeps the loop in the word domain, and the
skipped decision is one 2 GHz cycle from the kept one, so little information is lost. Sixteen
decisions give one vote: 9 or more early move the code up by one (the replica later), 7 or
fewer move it down by one, and a tie of 8 moves nothing. The code wraps 127 to 0 and 0 to 127.
An update every 16 ns gives a slew of 0.24 ps/ns.

The loop counts reversals of direction and declares lock after CAL_CFG.lock_reversals of them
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

A write of 1 to RETRAIN starts duty calibration again from the current dcc. Mission drops for
its length, and the alignment loop stays closed, so pi_code moves by at most one code a step.
A retrain is accepted in mission and in failure, provided alignment has passed.

### Manual mode

Setting CTRL.manual skips training from any step. The loop opens, pi_code shows MAN_PI and dcc
shows MAN_DCC (values above 16 act as 16), and status bits 0 and 3 are set. The data source keeps
running from reset, so PRBS7 reaches d about 10 cycles of 2 GHz after reset release whether or
not manual mode is set. When you clear CTRL.manual, alignment starts at once from MAN_PI,
without a bias wait. Note that a write to MAN_PI in manual mode moves pi_code in one step.

## Data path

The data source is PRBS7 by default, with PRBS15 and PRBS31 selectable in CTRL. Each sequence
starts from the all-ones state after reset and restarts from it when the order is changed.

| order | polynomial | sequence |
|---|---|---|
| PRBS7 | x^7 + x^6 + 1 | b[n] = b[n−6] ⊕ b[n−7] |
| PRBS15 | x^15 + x^14 + 1 | b[n] = b[n−14] ⊕ b[n−15] |
| PRBS31 | x^31 + x^28 + 1 | b[n] = b[n−28] ⊕ b[n−31] |

Word bit i is b[16k + i]. Bits 0 to 7 of a word go out in the first 2 GHz cycle and bits 8
to 15 in the second. d[3:0] (windows 0 and 1) is launched on ck180's rise and d[7:4]
(windows 2 and 3) on ck0's rise.

## Code bus timing

The interpolator captures all seven pi_code bits on ck0, and the code must arrive 80 to 410 ps
after the ck0 rise before the capturing one. tx_core therefore launches pi_code and dcc from
flops clocked on ck180's rise. The word domain changes a code on a ck0 rise, ck180 registers it
250 ps later, and the bus arrives 310 to 400 ps after that ck0 rise for a clock-to-output of
60 to 150 ps. The path from the word domain into these flops is a half-cycle path of 250 ps,
which the flow must constrain.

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
| 7 | smp_lost | a sampler byte was lost in the clock crossing (BYTES_LOST is not 0) |

Bits 4 to 6 end training in the failure step, and bit 0 stays low there. The status output
is registered on word_clk.

## Register map

Addresses are byte addresses. Unlisted addresses read 0, and writes to them and to read-only
registers are ignored.

| address | name | access | bits | reset | description |
|---|---|---|---|---|---|
| 0x00 | CTRL | rw | [0] manual, [2:1] prbs, [3] source | 0x0000 | prbs: 0 PRBS7, 1 PRBS15, 2 PRBS31 (3 acts as PRBS7). source: 0 PRBS, 1 word input |
| 0x04 | MAN_PI | rw | [6:0] | 0 | pi_code in manual mode, and the loop's start code |
| 0x08 | MAN_DCC | rw | [4:0] | 8 | dcc in manual mode, and the calibration's start code |
| 0x0C | RETRAIN | wo | [0] | 0 | writing 1 starts a duty retrain. Reads 0 |
| 0x10 | BIAS_WAIT | rw | [15:0] | 1000 | bias wait in word cycles |
| 0x14 | ALIGN_TIMEOUT | rw | [15:0] | 78 | align time-out in units of 256 word cycles, 0 for none |
| 0x18 | DUTY_TIMEOUT | rw | [15:0] | 781 | duty calibration time-out in units of 256 word cycles, 0 for none |
| 0x1C | CAL_CFG | rw | [3:0] k, [15:8] lock_reversals | 0x0803 | N = 97 · 2^k samples a count (k below 3 acts as 3, above 9 as 9), reversals to lock |
| 0x20 | STATUS | ro | [7:0] status, [10:8] step | 0 | status bits and the step in progress |
| 0x24 | PI_CODE | ro | [6:0] | 0 | the loop's present code |
| 0x28 | PI_TRAINED | ro | [6:0] code, [14] locked, [15] valid | 0 | mean of the last block of 64 loop updates, rounded, and the loop's lock |
| 0x2C | DCC_CODE | ro | [4:0] | 8 | present duty trim code |
| 0x30 | COUNT_1010 | ro | [15:0] | 0 | ones counted with 1010 at the last measured code |
| 0x34 | COUNT_0101 | ro | [15:0] | 0 | ones counted with 0101 at the last measured code |
| 0x38 | COUNT_SAMPLES | ro | [15:0] | 0 | samples in each of those counts (N) |
| 0x3C | BYTES_LOST | ro | [15:0] | 0 | sampler bytes lost in the crossing since reset, saturating |

## Driving tx_core from a testbench

Drive ck2 with ck0 rising every 500 ps and ck180 250 ps after it, early once per 2 GHz cycle,
and smp_ck at 0.97 GHz with smp_q changing after each rise. After releasing rst_n, write
BIAS_WAIT, MAN_PI (the start code) and, if needed, CAL_CFG during the bias wait, then wait for
status bit 0 or any of bits 4 to 6. tests/logic/test_tx_core.py does this with the model's
stand-ins.

The co-simulation wrapper rtl/tx_cosim.sv runs tx_core in ngspice. With MANUAL = 1 it acts as
a bring-up script: it writes MAN_PI, MAN_DCC and then CTRL.manual (with PRBS7) three word
cycles after reset release, and holds pi_code and dcc at MAN_PI and MAN_DCC until tx_core drives
the same codes itself. Every output of the wrapper is delayed by TCO_PS. Its default is the
routed logic's slow-corner clock-to-output of d (163 ps, bench `flow`), but the benches pass
60 ps until the routed logic meets timing, because at 163 ps the code bus would reach the
interpolator past its window.

## Verification

`python3 benches/logic/logic_bench.py` runs the cocotb tests of every module on Icarus and
printed `tests = 53` and `failures = 0` (112 CPU seconds). The tx_core cases drive the model's
bbpd and sampler stand-ins with the made-up parameter set tests/cases/params_synthetic.json,
whose bbpd null lies at code 12.5 (and every 32 codes from it) and whose even-to-odd difference
changes sign between dcc 10 (+0.72 ps) and 11 (−0.13 ps). Their results in that run:

| case | result |
|---|---|
| lock from code 0, 64, 127 (bias wait 100 words) | aligned 1.47, 1.47, 1.49 µs after reset at trained codes 13, 77, 13 |
| duty calibration from dcc 8 | mission 9.82 µs after reset at dcc 11, count differences 19, 15, 5, 2, −3 at codes 8 to 12 |
| even-to-odd shifted to +3 ps or more at every code | pinned flag at dcc 16, status 0x42, no mission |
| drift of ±5 % of vdd over 4 µs in mission (17.5 ps pp) | codes 9 to 15, replica at most 5.07 ps from the bbpd null |
| sampler answer of period 97 with 37 ones | 296 and 296 ones of 776 samples (k = 3), 592 and 592 of 1552 (k = 4), no byte lost |
| manual mode | codes 40 and 5 within 17.4 ns of reset release, PRBS7 at d 10 cycles of 2 GHz after it |
| code bus | 40 changes, every one at ck180's rise |

`python3 benches/cosim/cosim_check.py --corner tt` runs tx_cosim in ngspice through d_cosim
and measured a launch delay of 69.5 ps on d and on the code bus (60 ps of clock-to-output and
the bridges), a code bus arrival 319.5 ps after ck0, pi_code climbing 0 to 5 one code at a
time, the manual codes 37 and 5 with status 0x09, and 2096 bits of PRBS7 with no error
(48 CPU seconds). With `--tco 150` the code bus arrived 409.5 ps after ck0, of which 9.5 ps
are the bridges, so the check passed with 0.5 ps to spare. With `--tco 30` it fails on the
launch delay, as it must.

`yosys` with read_slang and `synth -top tx_core` maps the logic with no latch and no problem
from `check` (467 flops).
