# tickcleantx: mismatch

ASAP7 has no statistical models, so the mismatch bench draws its own. Every device of the lane
gets a delvtrand value from numpy's default_rng at a named fixed seed, with a sigma of 10 mV for
every device line whatever its fin count (the m copies of one line share its value).

Each instance draws its own values (design review R29). Before the draw, the bench expands the
lane's hierarchy, from tx_lane through align_path and drive_path down to the interpolator's
inner cells, and gives every instance its own copy of its subcircuit, named after the instance
path (mux4__xmuxe, rtlatch__xd_xo2, pi_node__xa_xpi_xsq_xmb). The copies are written depth first
in the order of the instance lines, and the values are drawn in that line order, so a seed gives
every device the same value whichever order signoff gathers the cells in. mux4 E, O and R, the
latches E1, O1, O2 and the replica's latch, and the interpolator's slices, nodes and flops
therefore all differ. The bench prints the device count of the copies and the lane's own count
through its hierarchy (1624 devices) and stops if they differ.

The decks that place a block outside tx_lane use the lane instance that the block stands for, so
the duty table and the lane of one seed carry the same draw. The per-instance netlist defines
each cell name as that instance's copy, and the levels above the leaves come from it instead of
top/.

| cell placed by a deck | lane instance | decks |
|---|---|---|
| drive_path | xd | duty path |
| clkbuf8, bbpd | xa.xck8, xa.xpd | duty path |
| mux4 | xmuxe | mux4 source |
| rtlatch, cmlmux | xd.xe1, xd.xdrv | mux4 source (mux E's load) |
| sampler | xsmp | sampler offset |
| tx_lane | the lane | alignment run, whole lane |

A deck that placed one cell twice at its top level would give both placements one draw, so the
bench checks every deck of a seed after its runs and fails the seed if that happens.

At each seed the bench runs what the lane script runs before the lane: the duty-path run, the
alignment run on tx_lane and the sampler's offset, on the mismatched cells. It then builds the
link model's stand-ins from those tables and trains tx_core on them in cocotb. At ss_cold it
also runs the whole lane (tx_lane for 12 ns, tx_core in manual mode at that seed's trained
codes, PRBS7 through the channel with noisy supplies) at one seed. The training itself keeps the
lane bench's fixed seed 1, and it starts from the seed's own table's turn, as in the lane bench.

The duty-path run of a seed starts from the seed's own operating point, which is solved with the
seedless circuit's operating point as its .nodeset. Note that ngspice's gmin and source stepping
miss the point at some draws (mm_s1 at tt) although it exists. Where stepping finds it, both
starts give the same point and the same figures. The seedless netlist has the same copies
without delvtrand, so the node names of the two agree.

mux4's output resistance, which sets the duty path's data sources, comes from a transient with
the clocks held at their start: the supplies ramp from zero, a 10 µA test current flows into q
from 0.5 ns and out of qb from 0.8 ns, and the outputs are read at 0.5, 0.8 and 1.1 ns. An
operating point of that deck is not found at every draw (mm_s1 at ss_cold before R29 failed
gmin, source and transient stepping, Design failures, mismatch: operating point of seed mm_s1
at ss_cold). Without mismatch the held run gives the same resistance as the DC sweeps it
replaces for q (within 0.2 Ω) and 1.2 to 1.6 % more for qb (1794 against 1772 Ω at tt, 2030
against 1998 Ω at ss_cold, by hand on the tree of h-mm at 1f3cca7 against its parent).

## Seeds

| name | seed | runs in |
|---|---|---|
| mm_s1 | 5101 | bench and sweep; the lane seed at ss_cold |
| mm_s2 | 5209 | bench and sweep |
| mm_s3 | 5303 | sweep |
| mm_s4 | 5407 | sweep |
| mm_s5 | 5501 | sweep |
| mm_s6 | 5623 | sweep |
| mm_s7 | 5701 | sweep |
| mm_s8 | 5807 | sweep |

## Figures

| figure | definition |
|---|---|
| SEED_bbpd_offset_ps | replica phase (ck_p's rise minus the replica's rise, positive when the replica leads) at the alignment table's early-to-late turn, interpolated linearly between the two held codes around the turn |
| SEED_turn_code | the turn, as the lane bench finds it: the code where the early fraction falls through one half |
| SEED_pi_code, SEED_dcc | codes that tx_core trained on the seed's model |
| SEED_training_start_code | the code that the training starts from, the seed's table's turn rounded |
| SEED_trained_code_distance | distance in codes from the trained pi_code to the turn |
| SEED_even_minus_odd_ps | even-minus-odd difference of the duty-path table at the trained dcc code |
| SEED_sampler_offset_mv | the sampler's offset at the pad's common mode |
| SEED_align_code_C_early_fraction, _phase_ps | the seed's alignment table |
| SEED_lane_far_eye_height_mv, _width_ui, _errors | far-end eye of the whole lane at the trained codes (lane seed only) |
| SEED_lane_even_minus_odd_ps | even-minus-odd difference at the pad in the whole lane (lane seed only) |
| SEED_lane_even_odd_table_gap_ps | the whole lane's even-minus-odd difference less the seed's duty-path table at the trained dcc, in size (lane seed only) |
| mm_devices, mm_lane_devices | devices in the per-instance copies, and the lane's own count through its hierarchy; a seed whose two differ fails |
| mm_bbpd_offset_ps_worst | largest magnitude of the bbpd offset over the seeds |
| mm_trained_code_distance_worst | largest distance over the seeds |
| mm_even_odd_ps_worst | largest magnitude of the even-minus-odd difference over the seeds' tables and the lane |
| mm_far_eye_height_mv, mm_far_eye_width_ui, mm_errors | the lane seed's far-end eye and errors (ss_cold only) |

A bbpd with no offset turns where the replica rise meets ck_p's rise, at 0 ps. Note that the
alignment table judges each code on two bbpd decisions, so the early fraction is 0, 0.5 or 1
and the turn falls on a code or half way between two. The offset is therefore resolved only to
the replica's step between the codes at the turn, which reaches about 11 ps in the runs
below. The bbpd's block bench (a vernier sweep of the bbpd alone) measures its offset on far
finer steps, without the replica path and the interpolator.

The worst figures are printed only when every seed was measured. A seed whose run or measure
fails is reported with its reason, the next seed still runs, and the bench exits non-zero.

## Running

Under signoff the bench runs with two seeds at tt, ss_hot and ss_cold, where its rows are
judged:

    signoff sim signoff/tickcleantx.toml mismatch --corner ss_cold

By hand, `make mismatch MISMATCH_CORNER=tt` runs the same two seeds at one corner in
build/mismatch/CORNER/, with one folder for each seed. The longer sweep runs every named seed at
one corner without the lane:

    make mismatch-sweep SWEEP_CORNER=ss_cold JOBS=2

JOBS=2 runs two seeds at once, and CPU seconds are then given for the whole run only.

## Bench results

### With per-instance draws

Commands `signoff sim signoff/tickcleantx.toml mismatch --corner C` at commit 1f3cca7 (each
instance its own draw, R29, and mux4's resistance from the held run), one ngspice thread each,
two corners at once. The draws differ from every run below, which gave all instances of a cell
one draw.

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, trained pi_code, dcc | 79, 79, 8 | 62, 63, 9 | 69, 69, 8 | |
| mm_s1 bbpd offset, ps | +4.37 | +3.09 | +3.51 | |
| mm_s1 even − odd at the trained dcc, ps | +0.69 | +0.59 | +0.97 | |
| mm_s2 turn, trained pi_code, dcc | 79, 79, 9 | 61, 61, 10 | 68, 68, 9 | |
| mm_s2 bbpd offset, ps | +1.88 | +5.93 | +3.67 | |
| mm_s2 even − odd at the trained dcc, ps | −0.70 | −1.47 | −0.68 | |
| sampler offset, mm_s1 and mm_s2, mV | +11, −35 | +13, −37 | +11, −32.5 | |
| lane at mm_s1: far eye, errors, even − odd | | | 189.0 mV, 0.832 UI, 0 of 129, −0.48 ps | |
| mm_bbpd_offset_ps_worst | 4.37 | 5.93 | 3.67 | ≤ 3 |
| mm_trained_code_distance_worst | 0 | 1 | 0 | ≤ 1 |
| mm_even_odd_ps_worst | 0.70 | 1.47 | 0.97 | ≤ 2 |
| CPU s, mm_s1 and mm_s2 | 475, 445 | 430, 418 | 1031 (lane 557), 446 | |
| CPU s, the corner | 920 | 848 | 1478 | |

Every row but the bbpd offset is met at the three corners. At ss_hot seed mm_s1's codes 62 and
63 both read a tie, and the training held 63, one code from the turn. The two replica rises of a
2 GHz cycle now lie 0.4 to 12.2 ps apart, and the bbpd's decisions on each rise place its own
threshold 0.6 to 6.8 ps ahead of ck_p's rise (design failures, bbpd: offset at the alignment
table's turn under per-instance draws). The whole lane at mm_s1 reads −0.48 ps against the
table's +0.97 ps. The table holds one polarity for each kind of UI, and the lane's even rising
and odd falling crossings alone give +0.98 ps (design failures, mismatch: whole lane's even-to-
odd against the duty table, attempt 2).

### In the sign-off run before per-instance draws

The sign-off run named in the datasheet's Results (5271600, equal in every mismatch figure to the run at 317356f, with the switched-capacitor duty
trim, whose devices move every seed's draw after them, the one-tree logic and the 12 ns lane).

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, trained pi_code, dcc | 48.5, 49, 9 | 63.5, 64, 10 | 70, 70, 9 | |
| mm_s1 bbpd offset, ps | +0.92 | +3.07 | +2.03 | |
| mm_s1 even − odd at the trained dcc, ps | −1.00 | −1.22 | −0.67 | |
| mm_s2 turn, trained pi_code, dcc | 47.5, 80, 10 | 62, 64, 12 | 69, 70, 10 | |
| mm_s2 bbpd offset, ps | +2.96 | +3.37 | +3.25 | |
| mm_s2 even − odd at the trained dcc, ps | +0.18 | −0.50 | +1.07 | |
| lane at mm_s1: far eye, errors, even − odd | | | 190.7 mV, 0.836 UI, 0 of 129, −2.43 ps | |
| mm_bbpd_offset_ps_worst | 2.96 | 3.37 | 3.25 | ≤ 3 |
| mm_trained_code_distance_worst | 32.5 | 2 | 1 | ≤ 1 |
| mm_even_odd_ps_worst | 1.00 | 1.22 | 2.43 | ≤ 2 |

At tt seed mm_s2 trained pi_code 80 while its table turns at 47.5, one period of ck8 away, so the
same bbpd null, but the table says nothing about the code that the logic holds (alignment run
attempt 3 in doc/failures.md). At ss_hot seed mm_s2's codes 62 and 63 read a tie, and the
training held 64, 2 codes from the turn. The whole lane at mm_s1, ss_cold, reads −2.43 ps at
dcc 9, where the duty path of the same seed reads −0.67 ps, so mismatch_even_odd misses there;
the cause is not separated (mismatch: whole lane's even-to-odd, in doc/failures.md). All three
rows stand on signoff/pending.

### With the restore completion of pi attempt 21

Runs by hand at commit e0dd850 (`python3 benches/mismatch/mismatch.py --corner C`, one ngspice
thread each, three corners at once on an 8-core machine shared with other runs).

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, pi_code | 80, 80 | 62, 63 | 68.5, 69 | |
| mm_s1 bbpd offset, ps | +0.65 | +3.15 | +2.80 | |
| mm_s1 even − odd at the trained dcc, ps | +0.69 | −0.55 | +0.33 | |
| mm_s2 turn, pi_code | 79, 79 | 61.5, 62 | 68, 68 | |
| mm_s2 bbpd offset, ps | +1.51 | +3.17 | +3.66 | |
| mm_s2 even − odd at the trained dcc, ps | −0.43 | +0.34 | −0.73 | |
| lane at mm_s1: far eye, errors, even − odd | | | 191.9 mV, 0.808 UI, 0 of 129, +1.32 ps | |
| mm_bbpd_offset_ps_worst | 1.51 | 3.17 | 3.66 | ≤ 3 |
| mm_trained_code_distance_worst | 0 | 1 | 0.5 | ≤ 1 |
| mm_even_odd_ps_worst | 0.69 | 0.55 | 1.32 | ≤ 2 |
| CPU s | 622 | 509 | 1094 | |

Both seeds now give figures at every corner. In these runs the trained code and the even-to-odd
difference met their rows at all three corners. The bbpd offset misses 3 ps at ss_hot and ss_cold. At
ss_hot both seeds sit within 0.02 ps of 3.16 ps, so most of it is the bbpd's own offset at
that corner rather than the draw.

### On the restored-node interpolator

Runs by hand at commit 08cda79 (`python3 benches/mismatch/mismatch.py --corner C`), the
restored-node interpolator of pi attempt 20 and the 6 ns alignment run. The ss_cold run was
stopped after its first seed to free the machine for the sign-off run.

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, pi_code | 49, 49 | not measured | 71, 71 | |
| mm_s1 bbpd offset, ps | +0.69 | not measured | +2.30 | |
| mm_s1 even − odd at the trained dcc, ps | −0.43 | not measured | −0.78 | |
| mm_s2 turn, pi_code | 48.5, 49 | 64.5, 65 | not run | |
| mm_s2 bbpd offset, ps | +2.54 | +2.55 | not run | |
| mm_s2 even − odd at the trained dcc, ps | +0.41 | +0.37 | not run | |
| mm_bbpd_offset_ps_worst | 2.54 | 2.55 (one seed) | | ≤ 3 |
| mm_trained_code_distance_worst | 0.5 | 0.5 (one seed) | | ≤ 1 |
| mm_even_odd_ps_worst | 0.43 | 0.37 (one seed) | | ≤ 2 |
| CPU s | 1192 | 929 | | |

At ss_hot the alignment run of seed mm_s1 stepped from code 64 down to 63, across a quadrant
seam, and ck0 had no rise from 5.247 to 5.797 ns, so the seed gave no figure and the bench
counted one seed of two. That step was the interpolator's fault of pi attempt 20, mended in
attempt 21 (table above). At ss_cold the lane at mm_s1 stopped with "data started at 6.64 ns: room for
126 bits only", from the reset released at 1.5 ns next to a ck0 rise; the lane now releases it at
1.25 ns.

### Before the restored-node interpolator


Commands `signoff sim signoff/tickcleantx.toml mismatch --corner C` at commit e7696b1 (the
static-tail cmlmux, subcircuits sorted before the draw) for ss_hot and ss_cold, and at commit
e2a1fec (the duty run started from the seedless operating point) for tt, schematic netlists, two
seeds a corner, the lane at mm_s1 at ss_cold.

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, pi_code, dcc | 75.5, 77, 7 | 67, 66, 6 | 69.5, 68, 6 | |
| mm_s1 bbpd offset, ps | +2.79 | +2.17 | +0.78 | |
| mm_s1 even − odd at the trained dcc, ps | −0.41 | +0.64 | +0.33 | |
| mm_s1 sampler offset, mV | −10.5 | −11 | −10.5 | |
| mm_s2 turn, pi_code, dcc | 75, 75, 7 | 69, 69, 8 | 67, 67, 7 | |
| mm_s2 bbpd offset, ps | +5.10 | −0.62 | +4.67 | |
| mm_s2 even − odd at the trained dcc, ps | +0.41 | −0.52 | +0.14 | |
| mm_s2 sampler offset, mV | −13.5 | −15 | −12.5 | |
| mm_bbpd_offset_ps_worst | 5.10 | 2.17 | 4.67 | ≤ 3 |
| mm_trained_code_distance_worst | 1.5 | 1 | 1.5 | ≤ 1 |
| mm_even_odd_ps_worst | 0.41 | 0.64 | 1.20 | ≤ 2 |
| mm_far_eye_height_mv (mm_s1) | | | 194.4 | ≥ 70 |
| mm_far_eye_width_ui (mm_s1) | | | 0.804 | ≥ 0.55 |
| mm_errors (mm_s1, 127 bits) | | | 0 | 0 |
| CPU seconds | 1266 | 1071 | 2047 | |

At e7696b1 the duty path's operating point did not converge at tt with seed mm_s1, so the
bench printed no worst figures there (Design failures, duty path, attempts 1 and 2). With the
duty run started from the seedless operating point, mm_s2 gives the same figures at tt as
before. Runs by hand at commit 56cb32a (`python3 benches/mismatch/mismatch.py --corner C`)
gave every figure of the ss_hot and ss_cold columns again to the digits shown, in 1013 and 2190
CPU seconds. At tt and ss_cold the alignment table at mm_s1 has no turn. The codes held after
training put it at 75.5 and 69.5, 1.5 codes from the trained codes 77 and 68. The lane at mm_s1
has an even-minus-odd difference of +1.20 ps at the pad.

The three corners cost 4384 CPU seconds (73 CPU-minutes) as run, above the 60 CPU-minutes
planned for the bench. A seed costs 450 to 800 CPU seconds, of which the alignment run takes
most, and the lane at ss_cold adds about 900. The duty run's start from the seedless operating
point costs 0.7 to 7 CPU seconds a seed, about as much as the single operating point before it.

An earlier run at commit 67141d6 (the previous cmlmux, subcircuits in signoff's order) gave a
worst bbpd offset of 3.86 ps at tt, 1.69 ps at ss_hot and 3.53 ps at ss_cold, trained code
distance 0 and even-to-odd within 0.74 ps at every corner, and at ss_cold a far eye of 189.7 mV
and 0.824 UI with 0 errors, for 3490 CPU seconds over the three corners. By the same definition
the nominal tables of the sign-off run at c33ccfe give +2.77 ps at tt, +0.07 ps at ss_hot,
+2.75 ps at ss_cold and +0.12 ps at ff_cold. The sampler's offset lies beyond the ±6 mV
staircase of its run at several seeds, so the run moves the staircase out by 11.5 mV up to
three times.

## Sweep results

Command `make mismatch-sweep SWEEP_CORNER=ss_cold JOBS=2` (that is, `python3
benches/mismatch/mismatch.py --corner ss_cold --seeds 8 --lane none --build mismatch_sweep
--jobs 2`) at commit bf151c9, every named seed, no lane, 4207 CPU seconds in all. That commit
drew the values in the order of the netlist gathered by hand, before the subcircuits were
sorted, so the interpolator's devices carry other values than under signoff at the same seed.
The sweep's mm_s1 and mm_s2 are therefore not the bench's.

| seed | turn | pi_code | distance | bbpd offset, ps | dcc | even − odd, ps | sampler offset, mV |
|---|---|---|---|---|---|---|---|
| mm_s1 | 67 | 67 | 0 | +4.20 | 8 | +0.09 | +2 |
| mm_s2 | 68 | 68 | 0 | −3.50 | 9 | +0.04 | −23 |
| mm_s3 | 68 | 68 | 0 | −5.06 | 7 | +0.18 | +7 |
| mm_s4 | 66 | 68 | 2 | +6.45 | 9 | −0.51 | +5 |
| mm_s5 | 67 | 68 | 1 | +2.35 | 8 | +0.31 | +6 |
| mm_s6 | failed | | | | | | |
| mm_s7 | failed | | | | | | |
| mm_s8 | failed | | | | | | |

Over the five seeds measured, the bbpd offset reaches 6.45 ps against 3 ps (four of five seeds
miss), the trained code lies up to 2 codes from the turn against 1 (mm_s4 misses), and the
even-to-odd difference after trim stays within 0.51 ps against 2 ps. At mm_s2, mm_s3, mm_s4 and
mm_s5 the four-code alignment table has no early-to-late turn, because the replica still moves by
23 to 26 ps a cycle at 2 ns (23.5 ps without mismatch) and the table is placed by its phase
there. The turn
then comes from the codes held after training. At mm_s4 the table starts at code 60 with the
replica 17 to 20 ps early, and the training ends 2 codes past the turn that the further codes
find.

Seeds mm_s6, mm_s7 and mm_s8 failed in their training runs with `KeyError: 'TRAIN_WATCH_US'`.
The worktree was updated to a newer model/train_bench.py while the sweep ran, and the sweep's
loaded model/train.py did not set that variable. Their transistor runs finished, and nothing in
the design caused the failure. They were not run again before the deadline.
