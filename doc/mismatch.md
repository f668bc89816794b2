# tickcleantx: mismatch

ASAP7 has no statistical models, so the mismatch bench draws its own. Every device line of the
eight leaf cells (the netlist that signoff gathers) gets a delvtrand value from numpy's
default_rng at a named fixed seed, with a sigma of 10 mV for every device line whatever its fin
count. The values are drawn in line order after the subcircuits are sorted by name, so a seed
gives each device the same value under signoff and by hand (signoff gathers the interpolator's
subcircuits in another order). A subcircuit's devices carry one set of values, and every
instance of that subcircuit shares it. The bbpd, the sampler, clkbuf8, bias and cmlmux are
flat cells and get independent values on each device. The three mux4 instances (R, E and O) and
the latches share theirs, and so do the interpolator's units and its two slices.

At each seed the bench runs what the lane script runs before the lane: the duty-path run, the
alignment run on tx_lane and the sampler's offset, on the mismatched cells. It then builds the
link model's stand-ins from those tables and trains tx_core on them in cocotb. At ss_cold it
also runs the whole lane (tx_lane for 15 ns, tx_core in manual mode at that seed's trained
codes, PRBS7 through the channel with noisy supplies) at one seed. The training itself keeps the
lane bench's fixed seed 1.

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
| SEED_trained_code_distance | distance in codes from the trained pi_code to the turn |
| SEED_even_minus_odd_ps | even-minus-odd difference of the duty-path table at the trained dcc code |
| SEED_sampler_offset_mv | the sampler's offset at the pad's common mode |
| SEED_lane_far_eye_height_mv, _width_ui, _errors | far-end eye of the whole lane at the trained codes (lane seed only) |
| SEED_lane_even_minus_odd_ps | even-minus-odd difference at the pad in the whole lane (lane seed only) |
| mm_bbpd_offset_ps_worst | largest magnitude of the bbpd offset over the seeds |
| mm_trained_code_distance_worst | largest distance over the seeds |
| mm_even_odd_ps_worst | largest magnitude of the even-minus-odd difference over the seeds' tables and the lane |
| mm_far_eye_height_mv, mm_far_eye_width_ui, mm_errors | the lane seed's far-end eye and errors (ss_cold only) |

A bbpd with no offset turns where the replica rise meets ck_p's rise, at 0 ps. Note that the
alignment table judges each code on two bbpd decisions, so the early fraction is 0, 0.5 or 1
and the turn falls on a code or half way between two. The offset is therefore resolved only to
the replica's step between the codes at the turn, which is 1.0 to 11.4 ps in the bench runs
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

Commands `signoff sim signoff/tickcleantx.toml mismatch --corner C` at commit 67141d6, schematic
netlists, two seeds a corner, the lane at mm_s1 at ss_cold.

| figure | tt | ss_hot | ss_cold | limit |
|---|---|---|---|---|
| mm_s1 turn, pi_code, dcc | 75, 75, 8 | 69, 69, 8 | 67, 67, 8 | |
| mm_s1 bbpd offset, ps | +3.86 | −1.47 | +3.53 | |
| mm_s1 even − odd at the trained dcc, ps | −0.19 | −0.04 | +0.09 | |
| mm_s1 sampler offset, mV | +2 | +1 | +2 | |
| mm_s2 turn, pi_code, dcc | 75, 75, 9 | 67, 67, 9 | 66, 66, 9 | |
| mm_s2 bbpd offset, ps | +1.24 | −1.69 | +2.46 | |
| mm_s2 even − odd at the trained dcc, ps | −0.02 | −0.04 | +0.04 | |
| mm_s2 sampler offset, mV | −26.5 | −25.5 | −23.0 | |
| mm_bbpd_offset_ps_worst | 3.86 | 1.69 | 3.53 | ≤ 3 |
| mm_trained_code_distance_worst | 0 | 0 | 0 | ≤ 1 |
| mm_even_odd_ps_worst | 0.19 | 0.04 | 0.74 | ≤ 2 |
| mm_far_eye_height_mv (mm_s1) | | | 189.7 | ≥ 70 |
| mm_far_eye_width_ui (mm_s1) | | | 0.824 | ≥ 0.55 |
| mm_errors (mm_s1, 127 bits) | | | 0 | 0 |
| CPU seconds | 981 | 827 | 1682 | |

At ss_cold the lane's own even-minus-odd difference at mm_s1 is −0.74 ps, and its replica sits
at +3.97 ps at the trained code. The three corners cost 3490 CPU seconds (58 CPU-minutes) in
all. A seed costs 395 to 511 CPU seconds, of which the alignment run takes most, and the lane
at ss_cold adds 699.

The bbpd offset misses 3 ps at tt and ss_cold with mm_s1. By the same definition the nominal
tables of the sign-off run at c33ccfe give +2.77 ps at tt, +0.07 ps at ss_hot, +2.75 ps at
ss_cold and +0.12 ps at ff_cold, so the nominal design has little room left at tt and ss_cold.
The sampler's offset at mm_s2 lies beyond the ±6 mV staircase of its run, which therefore moves
the staircase out by 11.5 mV up to three times.

## Sweep results

Command `make mismatch-sweep SWEEP_CORNER=ss_cold JOBS=2` at commit bf151c9, every named seed,
no lane.

(results follow the run)
