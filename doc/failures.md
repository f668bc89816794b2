# tickcleantx: design failures

Each failure met while building the design, with its cause and its fix, and the attempt count.
Notes are appended as they happen; the latest attempt of a block is its last note.


## channel: fit script aborted (attempt 1)
- What failed: make_channel.py stopped with "cells leave no room for the main L or C" before
  writing channel.sp.
- Cause: the root search for the loss scale was bracketed up to 2x the matched-line estimate;
  at that scale the dielectric cells' own capacitance at 8 GHz exceeded the section's whole
  odd-mode C (the ladder holds only tens of ps of delay, so its effective loss tangent is large).
- Fix: bracket 0.5x-1.5x (the root lies near 0.98x); the check that aborts stays in.

## cmlmux: select crossover of the clocked tails (attempts 1-3)
- What failed: with the clocks running the tail current fell far below 8 mA. Attempt 1 (tail-gate
  pass gate 8 + 16 fins, pull-down 8): 3.4 mA average at tt, tail gates reaching only 0.38 V of
  0.43 V within the half period. Attempt 2 (pass 24 + 48, pull-down 16): 8 mA settled but a dip
  to 3.5 mA at each select edge (6.4 mA average). Attempt 3 (pass 32 + 64, pull-down 8): dip to
  6.6 mA at tt, but 11 mA of overlap at ss_hot and 27 ps pad edges there.
- Cause: the pass devices see only Vsg = vbn (pmos) and Vgs = vdd - vbn (nmos), so they are weak
  against ~40 fF of tail gate, and they conduct only late in the clock ramp while the pull-down
  conducts early: break-before-make, whose balance moves with vbn (0.43 V tt, 0.52 V ss_hot).
- Fix (first cut): pass 32 + 64 fins, pull-down 12 fins. The crossover still moves with corner
  (time-average 7.2 mA at tt, 8.5 mA at ss_hot, settled 8 mA at both); open for the lane's eye.

## bias: vbn sagged at ss_hot with the clocks running (attempt 1)
- What failed: vbn 0.503 V with the clocks running against 0.525 V static at ss_hot; settled tail
  7.7 mA.
- Cause: the OTA's output (5T, 1:1 pmos mirror) sources at most its tail current and sits only
  0.14 V below vdda at ss_hot, while the clocked tails draw ~0.3 mA of gate charge (design
  review, R11).
- Fix: 1:2 pmos mirror (40 : 80 fins), so the output sources up to twice the input side's
  current; vbn then holds within 1 mV of static.

## bbpd: aperture delay of the sense amplifier gave a 7-12 ps offset (attempts 1-3)
- What failed: attempt 1 (StrongARM clocked by ckr, pair gates on ck_n/ck_p directly) flipped
  early with ckr's rise 9.1 ps before ck_p's mid-point at tt, 6.9 ps at ff_cold and 12.4 ps at
  ss_cold (bench bbpd, vernier sweeps), against a 3 ps budget.
- Cause: the sense amplifier decides at the end of its integration, some picoseconds after
  ckr's mid-point; with rail-to-rail clocks crossing at about 56 mV/ps a voltage offset does
  not matter, but this timing offset does, and it scales with device speed.
- Fix: the clock pair reaches the pair through two inverters (one rising and one falling stage
  a path, so the crossing stays at ck_p's mid-point), a delay that tracks the aperture. Attempt
  2 (2/2 fins) left +3.1 ps at tt, ss_cold and ff_cold alike (tracking confirmed, delay too
  long); attempt 3 (6/2 fins) gave +0.6 ps at tt, -0.3 ss_hot, -0.1 ss_cold, +1.1 ff_cold.
  The compensation assumes ckr's 20 ps edge of the bench; a slower replica edge moves it.

## bbpd and sampler behavioural views: race through at the clock's fall (attempt 1)
- What failed: the behavioural flip-flop's early/q glitched near ck8's rise coinciding with
  ckr's fall, and a 1 ps master time constant put the flip 0.6 ps late.
- Cause: master and slave switches overlapped for a fraction of a picosecond around the
  mid-point; the master lagged its data.
- Fix: the slave tracks only above mid-point + 30 mV (non-overlapping), 0.1 ps master time
  constant, regenerated slave input, a 2 ps output edge (no numerical ringing).

## clkbuf8: duty-trim step spread over corners, and no operating point at -40 C (attempts 1-2)
- What failed: attempt 1 (stage-1 pull-up a bare 24-fin pmos, trim capacitors on its output,
  capacitor loads of 15 fF a phase) gave 0.93-1.08 ps a code at tt but about 2.2 ps a code at
  ss_hot (range 34.8 ps) and about 0.43 at ff_cold; at ss_cold and ff_cold the operating point
  failed (nan, or 1e15 V on the decode and bottom-plate nodes).
- Cause: the step is the difference between the capacitor's effect on stage 1's rise and on its
  fall, each set by device current, so it follows the pmos/nmos strength at each corner. At -40 C
  the off switches leave bottom plates and NOR-stack midpoints with almost no conductance in the
  OSDI model, so the matrix was singular.
- Fix: attempt 2 puts an ideal 800 ohm (x res_scale) behind a 48-fin pmos switch, so R*C sets
  most of the rise: step spread 0.52 (ff_cold) to 1.54 (ss_hot) of tt in a three-code check with
  capacitor loads. 1 Gohm from every such node to vss (leakage stand-in). The spread at ss_hot
  is still above the 1.4 ps budget (architecture, Budgets, duty): open.

## mux4: data-dependent clock-to-q from a weak p stack (attempt 1; fixed in attempt 2)
- What failed: with 3-fin devices in both 3-high stacks, q rose 32.2-32.8 ps after its phase's
  rise but fell 35.0-40.7 ps after it (tt, retime bench): 8.5 ps of data-dependent delay in the
  dirty path, taken out of the ±62.5 ps retiming window.
- Cause: the p stack (bus rising, q falling) drives less than the n stack at equal fins.
- Fix: p stack at 4 fins. Attempt 2 spread 30.4-36.8 ps at tt (mean 33.6); 40.2-43.5 ss_cold,
  45.6-49.1 ss_hot, 25.8-28.1 ff_cold (mean-max, retime bench).

## rtlatch with mux4: operating point failed at ss_cold (retime bench, attempt 1)
- What failed: the retime deck's operating point gave NaN at ss_cold ("trouble with node
  xmuxe.pa0"); at tt it passed only by source stepping. 1 Tohm shunts on every node did not help.
- Cause: dynamic nodes with no DC path: the latches' storage nodes while holding, and the
  mux's stack nodes between two off devices; at -40 C leakage alone ties them.
- Fix: the bench starts its transient from zero node voltages (.tran ... uic) with DC supplies
  and checks nothing in the first 2 GHz cycle. A lane deck with these leaves needs the same.

## rtlatch: output stage too weak for the cmlmux's data pair (attempt 1; fixed in attempt 2)
- What failed: with a 2-6-16-fin output chain, the cmlmux's 480-fin data pair (24 fF a gate)
  kicked the latch outputs up to 0.25 V above vddd at ck8 edges (0.95 V at tt, 1.02 V at
  ff_cold), and E1's output settled only 19 ps before the cmlmux selected it at ss_hot.
- Cause: the last stage drove 25 fF at a fan-out of about 16.
- Fix: chain 2-7-28 fins. Attempt 2 at ss_hot: settled 22 ps before selection, kicks to
  0.81 V (retime bench, same run).
- Note on the figures above: 0.95 V (tt), 1.02 V (ff_cold) and 0.81 V (ss_hot) are E1's
  single-ended output swing, max minus min (the outputs also dip about 0.03-0.06 V below vss).
  In attempt 2 E1's q peaks at 0.85 V at tt (0.15 V above vddd) and 0.77 V at ss_hot.

## cmlmux: slow select edges and corner-dependent tail overlap (attempt 4)
- What failed: with the first cut (tail-gate pass 32 + 64 fins, pull-down 12) the driver bench
  (rtlatch E1, O1 -> O2, bias, cmlmux, pad, channel, ideal 8 GHz clocks) gave near-end 20-80 %
  edges of 14.8 ps at tt, 17.9 at ss_hot, 16.1 at ss_cold and 14.4 at ff_cold, and the pairs'
  current rose to 10.3 mA at each select edge at ss_hot (far-end eye 0.82-0.86 UI at every corner).
  A trial of pass 48 + 96 with the pull-down left at 12 made ss_hot worse: 11.2 mA overlap,
  18.8 ps edges, 5.85 mW.
- Cause: the select edge is the tail-gate crossover; its speed is the pass devices' current into
  ~40 fF of tail gate, and its overlap is the pass-to-pull-down strength ratio, which moves with
  vbn (0.40 V at ff_cold, 0.52 V at ss_hot).
- Fix: pass 48 + 96 fins with the pull-down at 18, keeping the first cut's 1 : 8 ratio: edges
  12.8 / 15.4 / 14.1 / 13.1 ps (tt / ss_hot / ss_cold / ff_cold), overlap 9.2 mA at ss_hot. The
  break-before-make dip remains (narrow, to 3.9 mA at tt and 1.5 mA at ff_cold in the pairs'
  current); open.

## cmlmux: attempt 4 reverted (vbn ripple with the clock buffer's phases)
- What failed: the 48 + 96 / 18-fin tail-gate switches of attempt 4, run in the driver bench with
  blocks/clkbuf8 (code 8) instead of ideal clocks, put 26.9 mVpp of ripple on vbn at tt and
  43.9 mVpp at ss_hot (first cut: 0.56 and 2.4 mVpp); at ss_hot vbn fell from 0.522 to 0.500 V, the
  settled tail from 7.92 to 7.59 mA and the near-end swing from 389 to 371 mVppd. The far-end eye
  was unchanged (0.836 UI) and the edges faster (13.9 / 14.9 ps against 15.8 / 17.6).
- Cause (not yet confirmed by a current probe): the buffer's phases cross above mid-rail, so ck_p
  and ck_n are both high for a few ps; the pass nmos of one tail and the pull-down of the same
  tail then conduct together from vbn to vss, and the larger devices draw more than the bias OTA
  sources. The tail bench uses ideal clocks and does not see it.
- Fix: first cut restored. Faster switches need a pull-down that cannot overlap the pass gate
  (non-overlapping phases, or the pull-down gated off while its pass gate conducts); open.

## pi (phase interpolator), first cut

- Attempt 1, one mixing node a slice, ck180 taken by inverting ck0's path: ck0-to-ck180 spacing
  175 ps instead of 250 at tt (slice tune deck). Cause: the slow triangle on the mixing node sat
  off the first inverter's trip point, so the duty of that node set the spacing. Fix: two mixing
  nodes a slice, driven by the banks and their complements; each output rises from the same kind
  of crossing of its own node (spacing 250.0-254.7 ps at tt).
- Attempt 2, weak cross-coupled inverters between the two first-inverter outputs: at the middle
  codes the pair held and ck0 stopped for 2 ns at tt; with 120 fF the last coarse step fell to
  8.8 ps. Cause: the slow mixing-node drive could not overturn the pair. Fix: pair removed.
- Attempt 3, 20 fF on each mixing node: coarse steps 6.5-30.7 ps at tt, node rail to rail. Cause:
  the integrator saturated. Fix: 150 fF, and two fins on the tri-states' p input devices so the
  p and n stacks match at mid-rail at every corner (tt coarse steps 15.1-18.1 ps).
- Attempt 4, transistor node order: every transmission gate (bank input muxes, code flops, XORs)
  was written with the signal on the gate and the control on the source. The flops oscillated
  with a 31 ps period and no phase ran steadily at any corner. Cause: d g s b order mixed up on
  29 device lines. Fix: node order corrected; the tt pre run then gave 4 clean phases. The
  tuning of attempts 1-3 was done on the miswired input muxes; the tt tune deck repeated after
  the fix gave the same coarse steps within 0.5 ps.
- Attempt 5, dynamic code flops and a single nfin=2 flop-clock inverter: at ss_hot no ck0 after
  3 ns and a 0.08-0.57 V flop clock. Seen while the fault of attempt 4 was present, so its own
  cause is not separated. Fix kept: static flops with clocked feedback, and a p1 -> ckfn -> ckf
  clock chain (nfin 2, 4, 4).
- Attempt 6, the full pi at ss_hot (pi bench, static ramp): all four phases ran for about 9 ns
  and then stayed high; the ramp found no ck0 rise after code 8. Suspected cause (internal nodes
  not yet probed in that run): the mixing nodes centre themselves where the p and n stacks'
  currents balance, below the first inverters' trip point at ss_hot, so at some codes the
  triangle stops crossing; the code flops' clock comes from slice I, so the block cannot recover.
  Fix proposed, not yet run: AC-couple each mixing node into a first inverter self-biased by a
  feedback resistor (trip point equal to its own input bias at every corner).
- Attempt 7, fine switched capacitors of 0.45 and 0.9 fF on n2 (pi bench, static, ss_cold): fine
  steps 9.1, 6.9 and 5.7 ps and coarse seams of -13.9 to +2.0 ps, 24 reversals, max step 14.9 ps.
  Cause: the n2 edge is slower at ss_cold than the tt slice deck showed, and the switch's own
  charge adds a transient (third-cycle settle error 6.7 ps). Fix proposed, not yet run: unit of
  about 0.2 fF sized on the ss_cold and ss_hot slice decks, and the fine caps moved to a node
  driven by a stronger inverter.

## lane: no operating point for the whole transistor lane (attempts 1-4)
- What failed: the lane's transient start ("Transient op failed, timestep too small", node
  ckin_p or cks) with every leaf as transistors, while each leaf alone with the others
  behavioural converged.
- Cause: many nodes with no DC path (closed pass gates, latch storage, tri-state buses, off
  switches at -40 C), and supplies given as a bare PWL.
- Fixes, in order: the supplies carry a DC value beside their PWL (attempt 1); 1 Gohm from every
  node to ground (rshunt) so that source stepping converges at tt (attempt 2); one operating
  point per leaf (that leaf's transistors, the others behavioural) stitched into a .nodeset for
  the whole lane, every run holding the same codes at its start so that one guess serves all
  (attempt 3); where the .nodeset start still fails (ss_cold, ff_cold), the transient starts from
  the same guess as initial conditions (uic) and settles before any measurement (attempt 4).

## lane: eye width read low by the measurement (attempt 1)
- What failed: the far-end eye at tt read 0.448 UI while the waveform showed about 0.83 UI.
- Cause: the phase scan ran one UI from a fixed time and used one rotation of the labels, so
  phases past a crossing were labelled with the wrong bit.
- Fix: the scan starts at the mean zero crossing, so every phase lies in the same UI; a unit test
  moves the scan start and checks the width does not change.

## lane: a bit from before the data judged at the far end (attempt 1)
- What failed: one error at the far end at tt while the near end had none.
- Cause: the compared window started at a fixed time; with the transistor interpolator the data
  reached the pad at 6.27 ns, and the far end's window included the last bit before it.
- Fix: the window starts two UIs after the data's first crossing at the pad, and the far end's
  window waits the channel's delay (at most 0.25 ns) more.

## lane: no data with the reset released at 0.3 or 0.6 ns (attempt 1)
- What failed: word_clk stayed low for the whole run on the behavioural interpolator.
- Cause: the reset was released before ck0 had run enough cycles for the logic's reset
  synchroniser.
- Fix: release at 1.5 ns, and the run is long enough for 130 bits after data starting by 7.5 ns.

## pi, second attempt (now the listed cell)

- Attempt 8, first inverters AC-coupled (20 fF) and self-biased (150 kohm from their outputs),
  fine unit 0.27 fF (pi tune decks and pi bench, static only, tt, ss_hot, ss_cold). Attempt 6's
  cause confirmed on a tune deck of the first cut at ss_hot: from code 8 on, m stayed at
  0.25-0.34 V and n1 at 0.48-0.65 V, never crossing. With the fix every corner ran all 128 codes
  and the wrap: tt max step 7.9 ps, 0 reversals, spacing error 4.5 ps (first cut 12.1 ps, 22,
  9.0); ss_hot 10.5 ps, 14 reversals; ss_cold 9.7 ps, 12 reversals (first cut 14.9, 24). Still
  a miss at both slow corners. Cause of what remains: a unit that changes bank leaves the mixing
  node off its new waveform, so the first cycle after a coarse step comes about 4 ps early and the
  next code's step is that much larger (tune decks: ss_hot code 4 at 54.0 then 58.1 ps); every
  reversal is at a code 4k, the large steps at 4k+1. Started from an operating point at tt
  (as the lane starts), the phase still moved 7-10 ps a cycle at 4 ns (first cut: 2 ps), from
  the inputs' 3 ns time constant. Fix proposed, not yet run: each slice retimes its enables at
  the middle of its X-not-equal-Y quarter, where the waveform does not change with the weight.
- Attempt 9, enables of units 0-6 and of the fine switches through 100 kohm and 4 fF (0.5 ns)
  so that a unit hands over across a whole period: at ss_cold the phase went 63.7 then 58.8 ps
  within one held code and drifted 5 ps a cycle after start-up. Cause: the fine switches and the
  units turn at different points of the slow ramps. Dropped.

## lane: alignment-path run from an operating point (attempt 1)
- What failed: the alignment path (clkbuf8, pi, mux R with its dummy load, bbpd) started from
  its DC operating point at code 64 had no replica rise by 0.8 ns at tt; ck0 stayed at 0.70 V.
- Cause: the first-cut interpolator's operating point is one of several (code flops and
  latched nodes), and the one found does not run. The pi bench starts it from zero for this
  reason.
- Fix: the path runs and the lane power up from zero (supplies ramp in 100 ps, uic), with the
  mixing nodes preset near their running level as in the pi bench. The alignment run then
  holds its first code 2 ns before it estimates the turn, so it simulates 9.9 ns, not 8.

## lane: duty table from a stepped dcc, non-monotonic (attempt 1)
- What failed: with dcc stepping every 250 ps at multiples of 125 ps and each code judged on the
  last three pad crossings before the next change, the tt table read 1.73, -4.21, -0.99 ps at
  dcc 7, 8, 9 and -10.02, -17.42 at 15, 16 (the other steps about 1.2 ps).
- Cause: each change fell within a few ps of a fall of ck_p, and the judged pad cycle ended with
  a crossing launched just after the next change; the fall after a change that switches a large
  trim capacitor comes about 2.5 ps late.
- Fix: codes change 65 ps after a multiple of 125 ps, and each code is judged on the ck8 cycle
  between its first two falls of ck_p (30 ps or more after the change), with every pad
  crossing taken from the clock edge that launched it. The tt table then falls evenly from
  8.12 to -7.93 ps (0.53 ps at dcc 8).

## model: far-end eye from the measured pad step (attempt 1)
- What failed: with the parameters of the lane bench's tt run (alignment, duty and sampler runs
  of `python3 benches/lane/lane.py --corner tt --jobs 2`), `python3 model/link.py` at pi_code 74,
  dcc 8 gave a far-end eye of 147.2 mV and 0.700 UI with 4.73 ps of near-end jitter. The last
  sign-off lane at tt measured 181.4 mV, 0.836 UI and 2.03 ps.
- Cause: the model took the duty path's whole 260 ps pad step as the driver's response. That
  step starts at -0.2 of the swing, because its low level is read while the pad is still starting
  up, and it carries the output mux's select-edge dips once a UI. Superposed per transition, the
  dips turned into data-dependent crossings, and the swing was read as 350 mVppd instead of the
  417 mV that the step itself rises.
- Fix: the measured step is used from its first sample to half a UI after its 50 % point and
  held there, and the swing is the step's own rise. The same parameters then give 181.2 mV,
  0.812 UI and 2.03 ps. The select-edge dips are not modelled.

## clkbuf8 bench: no operating point at ss_cold with the latch loads (attempt 1)
- What failed: every trim deck at ss_cold stopped at its operating point ("timestep too small",
  node ip8), with the old clkbuf8 and the new one alike. clkbuf8 alone with capacitor loads
  solved.
- Cause: the four rtlatch loads hold with floating storage nodes. An rtlatch with its clock held
  low fails its operating point at ss_cold on its own with the bench's 1 Tohm shunts.
- Fix: the bench puts 1 Gohm from every node to ground (rshunt), as the lane does.

## clkbuf8: trim by input bias, operating point of the AC-coupled pair (attempt 3)
- What failed: the trim was moved from switched capacitors to a shift of each stage-1 input's
  bias against its trip point (pins AC-coupled through 40 fF, a resistor DAC on each input,
  both at vddd/2 at code 8). With capacitor loads it gave 1.10 ps a code at tt (range 17.6 ps),
  but with the latch and cmlmux loads it had no operating point at tt. With 25 kohm of DC path
  from each pin it solved at tt (16.0 ps range) but failed again at ss_cold at code 16.
- Cause: AC coupling leaves both stage-1 inputs at the same DC level, so the cross-coupled
  outputs start at their metastable point. With 25 kohm the DAC's offset across the pair at
  code 16 (0.16 vddd at the DAC) outweighed the pins' DC difference, and they cancel near
  code 13.
- Fix: 7.5 kohm from each pin, so the pins' DC difference wins at every code (0.25 vddd
  against at most 0.15 vddd at the pair); DAC unit raised to 1/82 of vddd to keep 1 ps a code.
  Bench clkbuf8 (`python3 benches/clkbuf8/clkbuf8.py --corner C`, latch and cmlmux loads):
  step 0.97-1.05 ps a code at tt, 0.99-1.04 ss_hot, 0.96-1.04 ss_cold, 1.03-1.07 ff_cold;
  range 16.1 / 16.2 / 16.0 / 16.7 ps; supply jitter 0.31 / 0.37 / 0.37 / 0.26 ps pp; power
  0.34 / 0.31 / 0.26 / 0.43 mW. The step now rests on the bench's 20 ps clock edge at the pins.

## bias: 3-sigma-low tail current at ff_cold (attempt 2, analysis only)
- What failed: bench tail at ff_cold, ten named seeds: nominal 8.013 mA, 3-sigma-low 7.131 mA
  against 7.36 mA (sample sigma 0.294 mA).
- Cause: runs with delvtrand on one group of device lines at a time (same seeds, ff_cold) gave a
  sigma of 0.261 mA for the replica (its data devices alone 0.009), 0.099 mA for the cmlmux and
  0.007 mA for the OTA and its reference. The replica's eight one-fin tails put 10 mV/sqrt(8) =
  3.5 mV on vbn, and at ff_cold the tail turns that into about 3 % of its current. With 100 uA
  at the tail's own current density the replica cannot have more tail lines, so splitting the
  OTA or its mirror into unit cells would not help.
- Fix: none yet. The replica needs about four times the lines, fed by a copy of iref that is
  itself accurate to about 1.5 %, within the 1 mW budget; or a tail with a lower gm/Id. Open.

## prbs: a change of order cost a word (attempt 1)
- What failed: the cocotb case prbs15_and_31 read a zero word first and then PRBS15 one word
  late (0 of 40 words matched), and prbs15_period found no period of 32767.
- Cause: the generator reseeded on the word-clock edge that saw the new order and sent nothing
  on that edge, and it keeps PRBS7 as its order in reset, so every start in PRBS15 or PRBS31
  began with that empty word.
- Fix: the seed is put in front of the unrolled sequence on the same edge that sees the new
  order, so the first word of the new order comes out at once. All six prbs cases pass.

## clkbuf8: trim range at the slow, cold, high-supply crossing (attempt 4)
- What failed: with attempt 3's DAC (unit 1/82 of vddd) the crossed case ss_cold_high (ss,
  0.735 V, -40 C, R and C +15 %) gave a range of 15.72 ps against 16 (steps 0.93-1.04 ps), and
  the locked ss_cold had only 16.03 ps.
- Cause: the step was set at 1.0 ps a code at tt with no margin, and it moves by a few percent
  with the coupling loss and the input node's droop.
- Fix: DAC unit 1/78 of vddd (31 fixed units up). Bench clkbuf8, `python3
  benches/clkbuf8/clkbuf8.py --corner C`: steps 1.01-1.10 ps a code at tt, 1.03-1.09 ss_hot,
  1.01-1.10 ss_cold, 1.09-1.12 ff_cold; ranges 16.89 / 17.00 / 16.86 / 17.63 ps. Supply jitter
  and power at code 8 are unchanged (0.31 / 0.37 / 0.37 / 0.26 ps pp; 0.34 / 0.31 / 0.26 /
  0.43 mW).

## driver bench: no operating point at the slow, cold, high-supply crossing (attempt 1)
- What failed: crossed case ss_cold_high (ss, 0.735 V, -40 C, R and C +15 %): the driver
  bench's operating point failed by gmin and source stepping ("trouble with node iref"), while
  the tail bench, with the same bias and cmlmux, solved there.
- Cause: the retiming latches' holding nodes have no DC path, and at -40 C the bias OTA's
  input node then leaves the matrix nearly singular.
- Fix: the bench puts 1 Gohm from every node to ground (rshunt), as the lane does; the
  operating point then solves in that case.

## lane: alignment table without the trained code's neighbours (attempt 2)
- What failed: at tt (after the interpolator's second attempt became the listed pi) the five
  codes held were 72-76 with the turn at 75.5, and training ended on 76, so the bbpd's decision at
  code 77 had no entry and the bench stopped before printing. At ss_cold the table was 64-68,
  all early but code 64 (0.50), so no turn and no extension followed.
- Cause: the table was extended only when every code was early or every code late, and a turn
  found at the table's edge was taken as complete.
- Fix: the run holds further codes (three at most, 2 ns each) until the table reaches 1.5 codes
  beyond its turn on both sides, or, with no turn, past its early end upward or its late end
  downward. The bench also prints every other figure before it fails on a missing one.

## lane: interpolator phases still settling in the ss_cold alignment run (attempt 1)
- What failed: at ss_cold the replica's rises from ck0 and from ck180 met ck8 at +32.7 and
  -8.4 ps at 2.1-2.4 ns after power-up, +22.1 and +5.3 ps at 4.7-4.9 ns and +8.8 and +6.0 ps at
  7.7-7.9 ns. The estimate from 2 ns put the turn at 66 (it lay at 68.5) and code 64 was judged
  at 0.50 early.
- Cause: the interpolator's ck0-to-ck180 spacing settles over about 6 ns at ss_cold from the
  power-up start the pi bench uses (mixing nodes at 0.45 vdd, first-inverter inputs at 0.49 vdd).
- Fix: none in the bench beyond the table's extension, which found the turn with one more code
  (12.9 ns simulated). The start-up belongs to the interpolator (its settled-start figure at
  ss_cold); open.

## lane: alignment table 6 ps off the lane's own replica (attempt 1)
- What failed: at the trained code the whole lane's replica met ck8's rise 6.0 ps later than the
  alignment-path run at the same code (tt, code 76: -7.85 against -1.84 ps) and 5.9 ps later at
  ss_cold (code 69), about 1.5 codes. The lane's own bbpd was late at the trained code in 96 %
  (tt) and 92 % (ss_cold) of its decisions.
- Cause: the alignment path carries mux R and its dummy load only, while in tx_lane the
  interpolator's phases also drive mux E and O and ck_p drives the latches' and the cmlmux's clock
  pins. A 4.5 ns run at tt, code 76, with mux E and O (data low) and drive_path added to the
  alignment path moved the replica's phase from -3.1 to -8.3 ps.
- Fix proposed, not yet run in the bench: load the alignment path as the lane does (mux E and O on
  the phases, the drive path's clock pins on ck_p), at the cost of simulating those devices in the
  alignment run; open.

## pi: 2 + 4 + 1 split, every enable switched at the capture (attempt 10)
- What failed: sixteen one-fin units a node, thermometer decode, all enables changed just after
  the ck0 capture (tune decks of the whole pi with its mux4 loads, codes held two cycles, ss_cold
  and ss_hot). The coarse steps read on the second cycle were linear (7.4-8.0 ps at ss_cold,
  7.0-8.8 ps at ss_hot), but the phase had not settled: the first cycle after a coarse step came
  about 6 ps early, and code 34 held three cycles still moved 2.3 ps between its second and
  third (168.65, 172.13, 174.46 ps at ss_cold).
- Cause: a unit that changes bank leaves the mixing node's charge where the old waveform had it.
  The old and new waveforms meet only in the middle of the quarter in which the two banks differ,
  and a ck0-timed change lands anywhere in the cycle. The offset then leaks away only through the
  units' output conductance and the first stage's feedback, each about 2 ns.
- Fix: the p side of every unit is enabled from the captured code and the n side from a second
  rank that takes the code half a cycle later. The current that a moving unit adds is
  antiperiodic, so the two half-moves leave equal and opposite charge errors. With codes held four
  cycles (tune decks at ss_cold, ss_hot, tt) the first cycle after a coarse step on ck0 was
  1.0-1.2 ps late and the second lay 0.2-0.4 ps from the last.

## pi: fine step lost at the seam, coarse steps short beside it (attempt 11)
- What failed: with the enable devices at the rails, the fine step from 32 to 33 measured 0.4 ps
  with 0.2 fF and 5.8 ps with 0.5 fF (a fine step elsewhere 7.2 ps), and the coarse step from 32
  to 34 fell to 5.3-5.5 ps (ss_cold tune decks).
- Cause: a disabled half-unit still couples its bank's edges into the mixing node through its
  input device's overlap and the floating stack node. From 32 to 33 the empty bank changes
  polarity, so that coupling changes sign with the fine step. The switched capacitor's off-state
  load is not linear in its size, because its floating bottom plate is clamped by the switch's
  junction.
- Fix: the enable devices sit next to the mixing node, so a disabled input sees it only through an
  off device, and the fine capacitor is 0.3 fF. Tune decks, settled: fine steps 3.4-3.9 ps at
  ss_cold, 4.6-4.9 at ss_hot, 2.3-2.5 at tt; coarse step 32 to 34 6.7 ps at ss_cold.

## pi bench: no operating point at ss_cold, lost time step at ff_cold (attempt 1)
- What failed: a tune deck started from an operating point at ss_cold gave no operating point
  (gmin and source stepping failed). The static sweep at ff_cold with a 2 ps step limit stopped
  at 9.57 ns ("Timestep too small", node i_p); a 5 ps limit had done the same at tt.
- Cause: closed flops and off tri-state stacks leave nodes with no DC path; the step-limit failure
  comes at a code change (not separated further).
- Fix: the decks that start from an operating point carry 1 Gohm from every node (rshunt), as
  the lane does; a deck that loses its time step runs again once at a 1 ps limit.

## pi: start-up of the 2 + 4 + 1 interpolator (attempt 12)
- What failed: a clock-activity detector (a pumped capacitor on bank x) holds a switch across
  each first-stage feedback resistor for about the first 1.3 ns, from a supply ramp and from an
  operating point alike. The phase still drifted 3-7 ps a cycle between 2.5 and 4 ns at ss_cold
  from either start (tune decks, code 0 held), and from a supply ramp at ss_hot ck0 rose only
  every other cycle until 5.4 ns (static deck of the pi bench, first try).
- Cause: the mixing nodes' mean level is set only by the units' output conductance, about 1.1 ns
  with 345 fF (ss_cold: 0.285 V at 2 ns, 0.313 V at 3 ns, 0.323 V at 3.75 ns). The switch settles
  the first stage but not the nodes ahead of it, and the first stage passes their slow move on
  as phase until it ends. At ss_hot from a ramp the coupled input sat so far off the trip point
  that the triangle crossed it only on alternate cycles.
- Fix: none yet. The static sweep waits 8 ns before its first code and the bench prints the
  drift after 2 ns as it is. A start-up that also sets the mixing nodes (a replica of the units'
  balance point switched onto them with the same detector) is the next try.

## pi: half-rate phases and a stopped slice at ss_hot (attempt 13)
- What failed: the static sweep of the pi bench at ss_hot from a supply ramp (candidate with the
  enable devices next to the mixing node): all four phases rose once every 1 ns until 8.4 ns,
  and after the first code changes ck90 stopped from 9.9 to 25.7 ns. The same circuit had started
  cleanly at ss_hot from an operating point (tune deck), and the earlier unit order had started
  cleanly from a ramp there.
- Cause: not yet found. The first stage's self-bias can hold a state in which the coupled triangle
  crosses the trip point only every other cycle (the feedback sees a 50 % duty either way).
- Fix: none yet; the candidate stays out of the lane.

## pi: the 2 + 4 + 1 candidate taken out of the tree (after attempt 13)
- The candidate of attempts 10-13 (blocks/next/pi.sp and its bench benches/pi/next/pi_bench.py,
  with unit tests of that bench's measurements) never completed its bench at any corner, so
  nothing of it was taken into the listed pi. It was removed to keep one interpolator and one
  bench; it stays in the history at commit fd969f1 as the start of the next attempt.

## bias: 3-sigma-low tail current (attempt 3)
- What failed: bench tail at ff_cold on main, rerun unchanged: nominal 8.013 mA, sample sigma
  0.289 mA over the ten named seeds, 3-sigma-low 7.131 mA against 7.36 mA, bias_mw 0.863.
- Estimates: the candidates were compared by operating points of bias and cmlmux (pair a
  selected, 0.3 mA drawn from vbn for the gate charge) over 30 seeds of 10 mV delvtrand a line,
  not by the tail bench. On main these give a sigma of 3.69 % at ff_cold, of which the bias's
  lines give 2.69 % and the cmlmux's 2.43 %. The shares are 1.74 and 1.58 % at tt, 1.14 and
  1.15 % at ss_hot, 1.19 and 1.24 % at ss_cold. With no mismatch in the bias the cmlmux alone
  leaves a 3-sigma-low of 7.45 mA at ff_cold, where vbn is lowest (0.398 V).
- Shares in the tail bench at ff_cold (named seeds, mismatch on one cell's lines only): the bias
  alone gives a sigma of 0.260 mA and a 3-sigma-low of 7.198 mA, the cmlmux alone 0.136 mA and
  7.643 mA. The bench averages pairs a and b, so the cmlmux's share is smaller than at an
  operating point. To reach 7.36 mA the bias's share must fall to about 0.17 mA, which takes
  about 2.4 times the replica lines with an exact copy of iref.
- Stacked replica tails: two, three or four one-fin devices in series a line (14, 22 or 30
  lines on iref, more lines at the same power). Over the four corners and the four crossed cases
  the nominal tail spread from 7.91 to 8.96 mA, 7.72 to 8.61 mA and 7.55 to 8.46 mA, against
  7.77 to 8.01 mA today. With two-stacks the tail is 1.02 times today's at ss and 1.12 times at
  ff_cold, because a stack does not track a single fin over corners. Dropped.
- Copy of iref into the replica: 32 diode lines from the pin and 96 copy lines, one fin over
  30 kohm each, with their sources on the node of 32 replica tails' drains. Ideal loops held the
  copy's drain at the pin and the tails' drain at the level of a small data-device column, so
  the figures are a bound. The nominal tail held 7.95 to 8.01 mA over the four corners. At
  ff_cold the sigma was 3.11 % and the 3-sigma-low 7.25 mA, with 1.95 % from the bias (copy
  1.46 %, replica 1.37 %). The pin rose to 0.689 V at a 0.735 V supply, which leaves no room
  for the copy's pmos. With 10 kohm the pin fell to 0.635 V and the copy alone gave 2.56 %.
  Two-fin stacks in place of the resistors gave 1.82 % at ff_cold (pin 0.647 V) and 1.46 % at
  ss_cold, more than the whole bias gives there today.
- Ideal copy as a bound: replicas of 16, 32 or 64 lines fed by 200, 400 or 800 uA from an ideal
  source gave bias shares of 1.82, 1.66 and 0.98 % at ff_cold.
- Cause: a copy line sits between the pin, which must stay about 0.1 V below vdda, and the
  tails' drain (0.15 to 0.30 V over corners), so only about 30 mV of degeneration fits at
  ff_cold. Even with 94 mV a 3 uA copy line errs by 9.5 %, against 7.7 % for a replica line at
  12.5 uA, so a copy of iref averages no better than the eight replica lines it would feed, and
  a pmos stage adds as much again. About 32 replica lines on an accurate 400 uA are needed.
- Fix: none within 1 mW, and blocks/bias.sp stays as it was. What is left lies outside the
  bias: a larger iref from the bench (400 uA into a 32-line replica, about 0.16 mW more at
  ff_cold, so the OTA's tail or the 7 kohm divider must be cut to stay within 1 mW), more tail
  lines in the cmlmux, or the row taken out of reach.

## pi bench: lost time step at a 4 ps step limit (attempt 2)
- What failed: the one-transient bench on a stand-in pi_islice (the listed pi's I' slice, in a
  scratch folder) stopped with "Timestep too small" (node i_p) at ss_cold, with a 4 ps step
  limit at 145.8 ns (trapezoidal) and 32.8 ns (gear), and with gear and the lane's tolerances
  (abstol 1 nA, vntol 10 uV, rshunt 1 Gohm) at 48.8 ns. Each stop came 15-40 ps after a ck0
  rise that captured a code. A 6 ps limit stopped at 81 ps, in the supply ramp.
- Cause: not separated further. The 4 ps runs had cost 0.6 of the 2 ps ones, and their steps
  differed from the 2 ps ones by at most 0.05 ps on codes 0-7.
- Fix: the bench keeps a 2 ps limit, which ran the whole transient at ss_cold (165 ns, 1236 CPU s)
  and a short one at ff_cold. The bench now keeps the static sweep's waveforms before its dynamic
  section, so a run lost there still prints the static figures and exits non-zero.

## lane: alignment table 6 ps off the lane's own replica (attempt 2)
- What was done: the alignment run now simulates tx_lane itself (the instance line, channel,
  receiver and start conditions are shared with the lane run in benches/lane/paths.py), so mux E
  and O load the interpolator's phases and the latches and cmlmux load ck_p exactly as in the
  lane. d0..d7 carry PRBS7 from B-sources, launched 61 ps after ck0 or ck180 as tx_core sends
  them. The sources are timed from ck0 once the power-up has shown where ck0 lies.
- Result (lane bench, this machine): the lane's replica minus the table at the trained code was
  -1.94 ps at tt (code 75), -0.91 ps at ss_cold (code 67) and -2.32 ps at ff_cold with every wire
  doubled (code 79). Attempt 1 gave -6.0 and -5.9 ps. The lane's own bbpd was early in 45 %
  (tt), 45 % (ss_cold) and 14 % (ff_cold, wires doubled) of its decisions.
- What remains: over 6.5-15 ns, after the listed interpolator has settled in the lane, the
  differences are -1.36, -0.24 and -1.72 ps. The same deck held at code 75 from power-up (tt,
  scratch run) settles to +1.6 ps over 5-8 ns, within 0.2 ps of the lane's +1.41 ps, so the
  loads now agree. The rest comes from the listed interpolator, whose phase after a code step
  has not settled on the judged cycle 2.7-5.4 ns after power-up. The lane's trained dcc 9
  against the table's dcc 8 adds -0.27 ps (same scratch deck at dcc 9).

## lane: alignment run of 12.9-14.9 ns against 8 (attempt 1)
- What failed: the alignment run held its first code 2 ns, then five codes of three cycles each
  and up to three more, and simulated 12.9-14.9 ns against the budget of 8 ns.
- Fix: each code is held two cycles and judged on the second after its capture. The first code
  held is the floor of the estimate from the power-up phase. The next code extends the run of
  consecutive codes toward the turn, or jumps to just short of a turn that the phase puts 2.5
  codes or more away. Codes are added only while the run, with its supply step, still ends
  within 8 ns, which leaves room for four codes. Runs: 7.42 ns and 283 CPU s at tt, 7.45 ns
  and 362 CPU s at ss_cold, 7.40 ns and 378 CPU s at ff_cold with wires doubled (attempt 1
  used about 500 CPU s).
- What remains: the listed interpolator is not settled 2 ns after power-up, so with it the
  table is judged while the ck0 and ck180 rises still split by several ps. Three codes at each
  corner read an early fraction of 0.5 (tt 73-75, ss_cold 65-67, ff_cold 76-79), and the bbpd
  at code - 1 then gives a tie. The run is meant for an interpolator that settles within 2 ns.

## lane: trained code beside the table at ff_cold, wires doubled (attempt 1)
- What failed: the lane at ff_cold with every wire load doubled printed its eye and exited
  non-zero, because the trained code 49 had no neighbour in the alignment table. With the 8 ns
  run the first try stopped earlier: its four codes 76-79 all read 0.5, so the table had no
  turn and the bench stopped before training.
- Fix: the alignment run's ngspice process stays open through training. Codes that the trained
  code needs (itself and both neighbours) and the table lacks are then held in the same
  transient, with vddd back at its level first. With no turn in the table, further codes follow
  until one appears (six at most). They are printed as align_extra_code_* with their own
  simulated time and CPU seconds. Training used the table as it stood.
- Result: ff_cold, wire_scale 2: trained code 79, code 80 held after training (early 0, -7.85
  ps; 1.54 ns and 86 CPU s), turn at 79. Far eye 175.9 mV, 0.852 UI, no errors, and every
  figure printed (exit 0).

## bias: 3-sigma-low tail current (attempt 3, continued)
- A larger reference as a bound: the tail bench's decks with 400 uA into the pin (and in the
  power term) in place of 100 uA, a replica of 32 tail lines and 24 data lines, and the 7 kohm
  divider raised to 70 kohm, OTA unchanged. These runs changed the bench's iref, so they show
  what the architecture would gain, not a figure of the listed bias.

| case | nominal, mA | sigma, mA | 3σ low, mA | swing 3σ low, mVppd | bias_mw | edge, ps |
|---|---|---|---|---|---|---|
| tt | 7.928 | 0.096 | 7.637 | 377.2 | 0.755 | 11.95 |
| ss_hot | 8.118 | 0.091 | 7.839 | 353.5 | 0.717 | 16.11 |
| ss_cold | 7.886 | 0.083 | 7.635 | 402.6 | 0.628 | 12.55 |
| ff_cold | 8.013 | 0.137 | 7.591 | 346.5 | 0.935 | 12.26 |
| ss_cold_high | 7.883 | 0.089 | 7.614 | 402.5 | 0.758 | 12.53 |
| ff_slow_rc | 7.953 | 0.121 | 7.581 | 403.2 | 0.835 | 12.62 |
| ff_hot_low | 8.000 | 0.104 | 7.683 | 348.2 | 0.759 | 11.23 |

- An internal copy in two stages, estimated by operating points over 30 seeds: an nmos stage
  of 32 diode and 32 copy lines referred to vss is good enough (0.81 % at ff_cold and 0.76 % at
  ss_cold with two-fin stacks over 40 kohm, pin at 0.47 and 0.51 V). The pmos stage that must
  turn the copy round into the replica's top (about 0.5 V) is not. A pmos diode line at
  3.125 uA sits at 0.24 to 0.40 V, below that node, and errs by 8 to 17 % a line, so a 1:4 pmos
  stage alone gives 1.6 to 3.4 %. A pmos stage with more room, which needs the replica's top
  moved away from the cmlmux's out-low level, is the part still open.

## lane: alignment table after code steps with the listed interpolator (attempt 2)
- What was tried: the first code held a cycle at a time until each replica rise moved at most
  1.5 ps from one cycle to the next (6 ns at most), then the table's codes as before (lane
  bench, tt and ss_cold). A second try started the four codes one below the estimate's floor.
- What failed: the listed interpolator still moved 2.2 ps a cycle at 6 ns, so both runs held
  6 ns and simulated 11.4 ns (558 and 603 CPU s). Their tables were not monotonic (tt: 74 at
  +2.43 ps, 75 at +3.85 ps; ss_cold: 67 early 0 at +1.04 ps, 68 early 0.5 at -5.23 ps), and the
  lane minus the table at the trained code was +0.72 ps (tt, 74) and +2.14 ps (ss_cold, 66),
  +1.3 and +2.8 ps over 6.5-15 ns. Starting one code lower at tt gave a table of 72-75 with
  early fractions 1, 0.5, 1, 1, so the turn read 73 and the trained code 76 lay 3 codes from it.
  At ff_cold with every wire doubled, code 75 read +15.8 ps right after the step from 64, the run
  jumped four codes to 79, and the table at 79 sat 5.68 ps off the lane's replica there.
- Cause: after a step of several codes the listed interpolator approaches its new phase over
  several cycles, so its second cycle misses by 1-3 ps, and by more after the table's jump back
  to its lower margin. Its two rises a cycle still scatter by about 2 ps at 6 ns, so a code near
  the turn reads 0.5 or 1 by chance.
- Fix: the power-up stays 2 ns, the first code is the estimate's floor (attempt 1), and the run
  moves one code at a time with no jump. The replica's largest move a cycle over the last two
  cycles of the power-up is printed (align_powerup_move_ps: 10.2 ps at tt and 23.5 ps at
  ss_cold with the listed interpolator), so a table taken from an unsettled start shows as such.

## pi: capture clock shorted to a bank-polarity net (attempt 14)
- What failed: with the differential first stage in place, pi_islice from a supply ramp gave ck0
  only every 1-1.5 ns at ss_cold and ss_hot, and the captured c6 (r6) toggled with ckf while
  code 0 was held (tune decks in build/h1 of the pi-next worktree, v1).
- Cause: in the candidate of attempts 10-13 the first node of the capture-clock chain and the
  output of the bank-polarity gate were both named p1, so the two drove one net. It was present
  in every run of attempts 10-13, and may be part of the half-rate start of attempt 13 (not
  separated).
- Fix: the clock node is ckp. The same deck then ran every cycle from 1.25 ns.

## pi: differential first stage, slow common level (attempt 15)
- What failed: with current comparators on m against mb and nothing else, a held code drifted
  10.0 ps a cycle just after 2 ns at ss_cold and 6.3 ps at ss_hot, falling by about 0.55 a cycle
  (pi_islice tune decks from a supply ramp, code 0).
- Cause: the mixing nodes' common level still settles through the units' output conductance
  (0.234 V at 1.25 ns, 0.329 V at 5.5 ns at ss_cold), and the comparators' delay follows it, about
  0.45 ps a mV in weak inversion. Their difference also kept a mean offset that settled with about
  0.9 ns (3.4 mV to 0.6 mV over cycles 2-5).
- Fix: inverters of 8 and 16 fins driven from the nodes' mean hold the common level, and 2 kohm
  across m and mb lets the offset go in about 0.25 ns. Drift after 2 ns 0.06 ps a cycle at ss_cold
  and 0.02 at ss_hot. With 1.5 and 3 kohm to the mean and inverters of 4 and 8 fins it was 0.49
  and 0.84 ps at ss_cold.

## pi: no operating point with the leak across the mixing nodes (attempt 16)
- What failed: the tune deck started from an operating point (1 Gohm on every node) at ss_cold
  stopped before its first step ("Transient op failed, timestep too small", node i_p, after gmin
  and source stepping failed). A lone `op` failed at tt as well. The same circuit without the
  leak and common-mode hold solved, and 1 Mohm on every node (instead of 1 Gohm) solved with them.
- Cause: the units' disabled stack nodes (px, nx, py, ny) have no DC path; with m and mb tied by
  2 kohm the solver no longer found an answer. The exact mechanism was not separated.
- Fix: 1 Mohm from each stack node to its rail (under 2 % of a unit's current). From an operating
  point the phase drifts 0.17 ps a cycle after 2 ns at ss_cold and 0.03 at ss_hot.

## pi: coarse steps fall across each quadrant (attempt 17, open)
- What failed: coarse steps fall steadily through each quadrant, 9.63 ps (codes 4 to 6) down to
  6.11 ps (30 to 32) at ss_hot, 9.22 to 6.46 ps at ss_cold and 10.40 to 5.77 ps at tt, so the
  largest one-code step at tt is 7.51 ps (pi_islice tune decks, settled phase, codes 0-36).
- Cause: the leak that settles the start (2 kohm across m and mb and the output conductance of
  the common-mode inverters) makes each mixing node a lossy integrator with about 0.25 ns, so the
  m = mb crossing sits 102 ps after the x edge at code 2 and 211 ps at code 28 (an ideal
  integrator gives 133 and 234 ps) and moves less per unit late in the quadrant. The comparators
  are not the cause (ck0 comes 61-63 ps after the crossing at both codes). With a weaker leak
  (20 kohm to the mean and no resistor across, inverters of 2 and 4 fins) the tt coarse steps were
  8.64 to 7.32 ps, and with 4 kohm to the mean 8.84 to 6.99 ps, but at ss_cold the 4 kohm version
  drifted 1.98 ps a cycle at 2 ns from a supply ramp.
- Fix: none yet. The leak has to act on the start-up offset without damping the 2 GHz waveform,
  which a fixed resistor cannot do.

## pi: time step lost at the capture of code 16 (attempt 18, open)
- What failed: at ff_cold a tune deck with a 2 ps step limit stopped at 18.69 ns ("Timestep too
  small", node i_p), at the capture of code 16 after 14, where the thermometer's top bit turns over
  and every enable of units 0-14 switches; a shorter deck stopped at the same capture. The pi
  bench's runs on commit e34941c stopped the same way at ss_cold at 19.75 and 20.00 ns.
- Cause: not separated.
- Fix: with a 1 ps step limit the same capture passed at ff_cold (codes 12 to 18).

## pi bench: lost time step at 2 ps on the differential-first-stage interpolator (attempt 3)
- What failed: the one-transient bench on pi_islice of the interpolator at commit e34941c (branch
  pi-next, file copied unchanged) stopped at ss_cold with "Timestep too small" (node i_p) at
  19.7545 ns with a 2 ps step limit, 38 ps after the ck0 rise that captured code 16. Gear
  integration stopped at 20.0025 ns, and so did the 2 ps run again with itl4 = 100 and, in another
  run, with 1 fF on each i/q pin (both at 19.7545 ns). The same bench ran the whole transient at
  ss_hot (164.4 ns, 3575 CPU s).
- Cause: not found. A 1 ps limit ran through the same point (codes 0-19, 28.9 ns, 1158 CPU s),
  at about twice the CPU time a simulated ns.
- Fix: none yet. The bench fails plainly there (exit non-zero, start figure printed); a 1 ps run
  of the whole transient would cost about 113 CPU-minutes.

## pi: differential-first-stage candidate not listed (after attempt 18)
- What failed: the candidate of attempts 14-18 starts settled at every corner (drift 0.002-0.17
  ps a cycle after 2 ns, from a supply ramp and from an operating point), but its one-sweep bench
  gave a largest step of 6.22 ps at ss_hot (whole transient, 0 reversals, no lost edge), lost its
  time step at ss_cold at a 2 ps limit, and its tune decks gave 7.51 ps at tt. With 1130 devices
  against 532 it costs about three times as much a simulated ns on its bench (20-23 CPU s against
  7.5) and raises the alignment run from 283 to 659 CPU s at tt, which by estimate
  takes CI past its 120 minutes with twelve lane points and four interpolator sweeps.
- The whole lane on the candidate (lane bench at 4e61f16's predecessor c50b8bf, tt and ss_cold)
  carried PRBS7 with 0 errors, but cost 2116 and 2213 CPU s a lane point (1101-1339 with the
  listed interpolator), and at ss_cold the trained code lay 2 codes from the table's turn with the
  lane's replica 6.4 ps off the table.
- Cause: the leak that settles the start flattens the transfer late in each quadrant (attempt
  17); the cost is the 16-unit banks and the second decode rank of attempt 10 in both slices.
- Fix: none in the tree. The candidate stays in the history at 4e61f16 (merged into main with
  its tree left out at d464d78); the listed interpolator keeps its second attempt and now runs on
  the one-sweep bench through pi_islice.

## cmlmux: select-edge glitch (attempt 1)
- What failed: the first cut of the static-tail mux (one 640-fin tail, select by a NOR stage on
  each data gate, clock pmos 48 fins shared by a pair, data pmos 48, clocked pull-down 12, data
  pull-down 6) still dipped at each select edge on the tail bench at tt (ideal clocks): 33 mV of
  glitch in runs of equal bits (8.2 % of the 403 mVppd DC swing), tail current down to 7.26 mA
  and the tail's drain node x down to 0.132 V from about 0.21 V.
- Cause: the outgoing gate fell about as fast as the incoming gate rose, so for a few ps neither
  device on the conducting side was fully on and x fell into the tail's triode region.
- Fix: a stronger pull-up and a weaker clocked pull-down (attempt 2).

## cmlmux: select-edge glitch (attempt 2)
- What failed: with 64-fin pull-ups the pull-down was swept on the tail bench at tt. At 3 fins the
  glitch was gone (0.7 mV) but the pad edge took 40.5 ps (20-80 %), because the outgoing device
  kept part of the current long after a data transition at the select edge. At 6 fins the edge
  was 18.0 ps (glitch 3.2 %). A 96-fin clock pmos with an 8-fin pull-down gave an 11.5 ps edge
  but let x dip to 0.189 V.
- Cause: the same device sets both the overlap in runs of equal bits and the speed at which the
  outgoing pair lets go at a data transition.
- Fix: clock pmos 64, data pmos 64, clocked pull-down 9, data pull-down 6 (the listed sizes).
  Tail bench (scratch decks of the bench's own pattern, before the bench was rerun): glitch 3.8 %
  at tt, 3.2 % at ss_hot, 4.7 % at ss_cold and 6.3 % at ff_cold; pad edge 14.1, 17.9, 14.3 and
  7.4 ps.

## cmlmux: tail spare Vds at the slow corners (attempt 1)
- What failed: the tail bench's spare Vds (tail line Nt01's Vds less BSIM-CMG's own vdssat, least
  over the runs of equal bits, every supply 10 mV low) is -136.0 mV at ss_hot and -71.4 mV at
  ss_cold against the 30 mV row (`signoff sim signoff/tickcleantx.toml tail --corner C`). At
  ss_cold the tail's drain sits at 0.143 V (least 0.124 V at a select edge) and vdssat at 0.196 V.
- Cause: at 8 mA the 480-fin data devices need Vgs of about 0.5 V, so the shared drain node x
  sits near 0.14 V, while the 640-fin tail at its vbn (0.49-0.55 V) has a vdssat of 0.20-0.26 V.
  The clocked-tail mux was no better on the same measure (about -111 mV at ss_hot on a scratch
  run of the tail bench's deck, pair a's tail while it was selected). The replica in the bias
  fixes the unit sizes of both devices, and a larger data device gains only tens of mV.
- Fix: none within the fixed unit sizes; the row stays pending with its figures.

## cmlmux: tail spare Vds at the slow corners (attempt 1, the third design review's analysis)
- Analysis: the third design review corrected R19. Its 30 mV of spare tail Vds at the slow
  corners is more than the stack can give at 0.665 V. The data pairs' Vgs of about 0.5 V leaves
  the tail 0.12-0.16 V against a vdssat of 0.20-0.26 V, the same figures that R19's dropped
  steering-pair proposal used. The tail works at the knee, and the bias replica, which carries
  the data device at the same gate level, holds its current (R7). The row stays printed as unmet
  with this analysis.
- Sensitivity: the tail bench now prints the tail current's change for a 10 mV step of vdda
  beside the spare Vds. Two operating points are solved with the clocks held (pair a selected,
  a = b = 1), one at the corner's vdd and one with the vdda pins of bias and cmlmux 10 mV lower,
  while clocks, data and the termination stay at vdd. tail_ma_per_10mv_vdda is the first current
  less the second. tail_ma_per_10mv_supplies is the same difference between the bench's nominal
  and supply-low transients, in which every level is 10 mV low. Runs: `signoff sim
  signoff/tickcleantx.toml tail --corner ss_hot` at commit 04e314f and `--corner ss_cold` at
  5f01b38 (the same bench and blocks).

| corner | tail_spare_vds_mv | tail at vdd and 10 mV lower, mA | tail_ma_per_10mv_vdda | tail Vds, V | vdssat, V | tail_ma_per_10mv_supplies | CPU s of the step |
|---|---|---|---|---|---|---|---|
| ss_hot | -136.0 | 8.0518, 8.0285 | 0.0234 | 0.1422, 0.1334 | 0.2534, 0.2627 | 0.044 | 0.57 |
| ss_cold | -71.4 | 8.0003, 8.0012 | -0.0010 | 0.1539, 0.1444 | 0.1915, 0.1958 | 0.015 | 0.33 |

- Reading: the step takes 9 to 10 mV off the tail's Vds, below a vdssat that is already 0.04 to
  0.11 V above it, yet the tail current moves by 0.29 % at ss_hot and by 0.01 % at ss_cold. The
  model's vdssat rises with the step, which points to a higher vbn: the replica sees the same
  drop at its own data device and raises the tail's gate. Every level 10 mV low moves the
  current by 0.54 % and 0.19 % in the transients.
- Fix: none. tail_spare_vds stays on signoff/pending, and the step is printed beside it as the
  stretch row tail_vdda_sensitivity, which gates nothing.

## bias: 3-sigma-low tail current (attempt 4)
- What failed: no bias within the 100 uA pin and 1 mW was found that brings the tail's
  3-sigma-low to 7.36 mA at ff_cold. The best figure stays the listed bias's, 7.131 mA at
  ff_cold (tail bench, sign-off run at c33ccfe). The tail bench was not run on a candidate,
  because no candidate estimated better than the listed bias there.
- Estimates: operating points of bias and cmlmux with pair a selected and the clocks stopped,
  which stands for the static tail (no gate charge drawn from vbn). Each run used 30 seeds
  (numpy 5000 + 17 k) of 10 mV delvtrand a line, on one cell's lines or one group of lines at a
  time. The script was a scratch file at 8ec2b6d and is not kept. A seed whose operating point
  failed was left out (at most 2 of 30).

| corner | bias share, % | cmlmux, one tail of 16 lines, % | nominal, mA |
|---|---|---|---|
| tt | 1.94 | 1.50 | 8.033 |
| ss_hot | 0.90 | 1.03 | 8.053 |
| ss_cold | 1.28 | 1.15 | 8.000 |
| ff_cold | 3.04 | 2.34 | 8.025 |

- Budget at ff_cold: a 3-sigma-low of 7.36 mA from 8.01 mA allows a sigma of 2.7 %. One
  static tail of 16 lines (m = 4 each) takes 2.34 % of that, which leaves 1.39 % for the bias.
  The same tail written as 64 lines of one 10-fin unit gave 1.18 % at ff_cold and 0.87 % at tt,
  which leaves 2.45 %. The listed replica's eight tails alone give 2.93 % at ff_cold.
- Candidate: the pin into 32 nmos diode lines (4 fins, bank resistor), nmos copies into two pmos
  diode banks, a pmos copy of 300 uA (112 lines) into the replica tails' drain, where the
  headroom is 0.37-0.52 V, and a pmos copy of 50 uA into the replica's top over 3 data lines.
  The replica has 32 tail lines and the OTA is unchanged. At ff_cold the nominal was 8.022 mA
  and the sigma 3.13 %, made of the diode bank 1.30, its copy 1.24, the pmos stage 1.09, the top
  feed 1.37, the replica tails 1.79 and the OTA 1.04 %. The OTA's offset now moves the top feed's
  current, because that pmos has only 0.2 V below vdda. The bias drew 1.114 mW. At ss_cold the
  nominal fell to 7.706 mA, because the nmos copy's drain had only 0.09 V of Vds.
- Tail degeneration as a bound: 5 ohm under each clocked tail and 400 ohm under the replica's
  tails cut the ff_cold shares to 2.23 % (bias) and 1.70 % (cmlmux). At ss_cold, however, the tail
  line's Vds falls to 0.109 V against a BSIM-CMG vdssat of 0.227 V (0.154 against 0.192 V today),
  which breaks the tail's spare-Vds requirement (design review R19).
- Cause: with 10 mV a line whatever its size, a copy line errs by about 10 mV over its
  degeneration plus n kT/q. An nmos stage and the pmos stage above it share about 0.3 V of
  degeneration at ss_cold, so each line errs by 5 to 7 %, and a copy of iref needs about as many
  lines as the replica it feeds. A 32-line replica on an exact 400 uA still leaves 1.79 % at
  ff_cold. The candidate has 297 device lines against the listed bias's 20. The whole lane has
  about 570, so the candidate would add about half again to the lane's device lines (not
  run on the lane).
- Fix: none, and blocks/bias.sp is unchanged. The row needs both the static tail written as
  unit lines (about 1.2 % at ff_cold) and a copy of iref within about 1.6 %, for example a pmos
  stage whose diode gate is level-shifted below its drain so that each stage gets about 0.25 V of
  degeneration. Otherwise the row goes out of reach.

## lane: bbpd at the code below the turn (attempt 3)
- What failed: lane.bbpd_early_code_minus_1 read 0.5 at tt, ss_hot and ss_cold in the sign-off
  run at c33ccfe (1 at ff_cold), against 1. The trained code lay on the turn at every corner.
- Analysis, from that run's alignment waveforms (align.txt) over every whole 2 GHz cycle from
  2 ns on: the bbpd's decision after each replica rise followed the sign of that rise's own
  phase in 66 of the 67 rises more than 1 ps from the clock. The two rises of a cycle (launched
  by the interpolator's ck0 and ck180 through mux R) lay far apart, though. The split between
  them on each code's judged cycle is given below, with the code below the trained one in bold.

| corner | codes in the order held (judged near 2.9, 3.9, 4.9 and 5.9 ns) | split, first minus second rise, ps |
|---|---|---|
| tt | 73, **74**, 75, 76 | -14.4, **-12.6**, -5.7, +16.2 |
| ss_hot | 67, 68, 69, **66** | -29.2, +2.6, -5.2, **-29.5** |
| ss_cold | 65, **66**, 67, 68 | -39.2, **-20.3**, -11.4, +10.9 |
| ff_cold | 48, **49**, 50, 51 | +0.9, **+1.0**, +2.6, +0.1 |

- Cause: a code reads 1 only when both of its rises lead the clock, that is, when its mean
  phase exceeds half the split. The code below the turn led by +4.1, +4.3 and +3.9 ps, against
  half-splits of 6.3, 14.8 and 10.2 ps, so one rise was early and one late, and the bbpd read a
  tie each time. The tie is not chance. The split comes from the listed interpolator's two
  phases, which are still settling (R16) and which move again after each code step. It shrank
  to 5.7 ps at tt by 4.9 ns, but at ss_hot it was 29-30 ps again at 5.9-6.4 ns after the step
  back to code 66, and at ss_cold it stayed at 11-18 ps through 6.4 ns.
- Holding the codes next to the turn again after training, over more cycles, would cost at
  least 1 ns. That is beyond the 8 ns budget, since the run already takes 7.39-7.45 ns. By the
  splits above it would change the reading at tt only, and more tied cycles would still average
  to 0.5 at ss_hot and ss_cold.
- Fix: none in the alignment run's order. The run now prints the split of each judged cycle
  (align_code_N_rise_split_ps, align_extra_code_N_rise_split_ps, and in its progress lines), so
  the cause shows in every lane run. Lane bench at tt (`python3 benches/lane/lane.py --bench
  lane --corner tt`, commit 04aa4f3): -14.44, -12.61, -5.73 and +16.24 ps at codes 73-76, with
  the table, the trained code (75) and bbpd_early_code_minus_1 = 0.5 as in the sign-off run. The
  row waits for an interpolator that starts settled.

## sampler offset run: staircase too narrow under mismatch (attempt 1)
- What failed: on the mismatch bench at tt, seed mm_s2 (5209, delvtrand sigma 10 mV a device
  line), the sampler said 1 at every level of its staircase from −5.75 to +5.75 mV, and the
  transistor runs stopped with "comparator did not switch inside the staircase" (commit
  3014132).
- Cause: the sampler's offset under that seed is −23.0 to −26.5 mV at tt, ss_hot and ss_cold,
  beyond the ±6 mV that the staircase covers. The sampler's block bench gives −0.125 mV
  without mismatch.
- Fix: when every decision is the same, the sampler run moves its staircase 11.5 mV towards the
  offset and runs again, three times at most (reach ±40 mV), at 67141d6. A sampler that
  switches on the first staircase runs exactly as before, so the lane and model benches'
  nominal runs are unchanged.

## bbpd: offset at the alignment table's turn above 3 ps under mismatch (attempt 1)
- What failed: the mismatch bench (commit 67141d6, two seeds a corner) measured a worst bbpd
  offset of 3.86 ps at tt and 3.53 ps at ss_cold (both at seed mm_s1) against 3 ps. ss_hot gave
  1.69 ps.
- Cause: the nominal tables already give +2.77 ps at tt and +2.75 ps at ss_cold by the same
  definition (sign-off run at c33ccfe), and the two seeds move it by −1.5 to +1.1 ps. The table judges each code
  on two decisions, so the turn falls on the last tied code, and the replica then steps 6.5 to
  11.4 ps to the first late code. The offset is resolved no finer than that step.
- Fix: none yet. The row stays in with its figure on the pending list.

## faults: mirrored duty-trim DAC not caught at tt (attempt 1)
- What failed: a first duty-trim fault moved every resistor of the g_p bias network to g_n and
  the other way round. Code k then acts as code 16 - k, and code 8 is the same circuit as the
  listed one. With that patch, `signoff sim signoff/tickcleantx.toml model --corner tt` (branch
  faults at 8ec2b6d plus the bench change, 358.8 CPU s) gave -0.74 ps at code 8 in the duty-path
  run, equal sampler counts at the first evaluation, and mission at dcc 8 with lock_time_us 4.191.
- Cause: a trim that is mirrored about its start code cannot be told from the right one when the
  first evaluation reads equal counts. Note that the listed trim gives +0.56 ps at code 8 in the
  same run at tt, although the two circuits are the same at that code. The cause of that
  difference was not looked into.
- Fix: the planted fault (tests/faults/clkbuf8_trim_swapped.patch) swaps only the switched legs
  and keeps the fixed resistors. Code 8 then reads -9.36 ps at tt, and calibration walks dcc to 0
  (status 0x42).

## model bench: a training that ends in the failure state gave no figure (attempt 1)
- What failed: model/train.py raises TrainingError when tx_core shows a failure flag, and
  benches/lane/lane.py did not catch it, so the model bench could only exit non-zero with no
  lock_time_us (read from the code, not run). Printing `lock_time_us = inf` instead was run with
  the trim fault at tt, and signoff read it as no value ("not measured: 1 of 1 runs gave no
  value"), as it reads a bench that exits non-zero.
- Cause: the bench handled only trainings that reach mission.
- Fix: after a failure flag the training stops the stand-ins, runs tx_core on to 1100 µs after
  reset, and the bench prints that time as `lock_time_us` with `lock_time_is_lower_bound = 1`.
  With the trim fault at tt this gave 1100 µs against 1000 (status 0x42 at 17.35 µs, dcc 0,
  731.5 CPU s for the bench).

## bias: 3-sigma-low tail current (attempt 4, continued)
- With the static-tail output mux in the tree, the listed bias was run on the tail bench at every
  corner (`python3 benches/tail/tail_bench.py --corner C`, commit 8f0e80d, ten named seeds).
  Only ff_cold misses. One 16-line tail is no longer averaged with a second one, so the sample
  sigma there rose from 0.294 to 0.302 mA. With no gate charge drawn from vbn, the bias now
  draws 0.72 mW at ff_cold.

| corner | nominal, mA | sigma, mA | 3σ low, mA | swing nominal / 3σ low, mVppd | edge, ps | bias_mw |
|---|---|---|---|---|---|---|
| tt | 8.133 | 0.184 | 7.561 | 406.9 / 378.4 | 11.53 | 0.524 |
| ss_hot | 8.086 | 0.099 | 7.816 | 371.4 / 361.1 | 17.91 | 0.451 |
| ss_cold | 8.098 | 0.116 | 7.756 | 433.4 / 416.3 | 14.33 | 0.383 |
| ff_cold | 8.060 | 0.302 | 7.116 | 370.5 / 327.1 | 7.40 | 0.723 |

- The OTA's 0.6 mA tail was sized for the clocked tails' gate charge and could now shrink,
  which frees about 0.3 mW. By the estimates of attempt 4 that buys no copy of iref accurate
  enough for a 32-line replica, so the bias stays as it is.

## faults: duty-trim faults stop the duty path's operating point (attempts 2 and 3)
- What failed: after main gained the static-tail output mux (42d2ecc), the switched-legs trim
  fault of attempt 1 stopped the model bench at tt before any figure: the operating point of the
  duty path (duty_op.sp, dcc at code 0) failed in gmin and source stepping, "trouble with node
  iref". A trim with its pull-down Rpd at ru/160 instead of ru/16 failed the same way ("trouble
  with node ckin_p"). The listed clkbuf8 found that point in the same runs (branch faults at
  043957d, `signoff sim ... model --corner tt` and the duty-path run alone).
- Cause: both faults move g_p and g_n far from their listed levels at code 0, where the operating
  point is solved. Why the point now fails, when attempt 1 found it before the merge, was not
  looked into.
- Fix: the planted fault is a sizing slip outside the trim (tests/faults/clkbuf8_stage2_fins.patch,
  ck_p's stage-2 pull-down at 8 fins), which leaves the DAC's levels alone. Its duty-path run at tt
  gives -5.7 ps at code 0 and -13.6 ps at code 8, beyond the trim's reach.

## flow: setup and hold of the routed logic (attempt 1)
- What failed: `python3 flow/flow.py` (flow run at 93289bf, timed at f9c6946; asap7 LVT cells,
  30 % core utilisation, 3816 cells, 480 um2) gave a worst setup slack of -304.8 ps at the slow
  corner and -47.8 ps at the fast one, and a worst hold slack of -38.0 ps (slow) and -22.0 ps
  (fast). The router left 0 violations.
- Cause: word_clk is the output of a dividing register with about 400 registers behind it. Its
  tree reaches them some 450 ps after ck0 and ck180 reach theirs at the slow corner (520 against
  66 ps after global routing), so the 250 ps crossing from the word domain into the code-bus
  registers (pi_code, dcc, -305 ps) and the 500 ps crossing into the 16:8 stage's word register
  (-201 ps) miss setup, and the word domain's reset, released on ck0, misses removal (-38 ps).
  align_loop's mean of 64 updates is about 1.1 ns of slow-corner logic against the 1 ns word
  period (-227 ps). The code bus reaches the interpolator 407 ps after ck0 at the slow corner
  against 400 ps (its 410 ps limit less 10 ps of clock uncertainty).
- Fix: none yet. Clocking the word-domain registers from ck0 with an enable would put them on
  one tree with the 16:8 stage and the code-bus registers, and the mean can be taken over two word
  cycles. Both change the RTL and were not tried.

## pi: steps uneven from the instant a unit changes bank (attempt 19)
- What failed: the sign-off run at c33ccfe gave a largest step of 6.57 ps at ss_hot and 6.97 ps
  at ss_cold. Tune decks of pi_islice at ss_cold (codes 30-42 and 54-62 held four cycles) showed
  where it comes from. The second cycle after a coarse step came 2.6 ps early at the start of a
  quadrant (codes 36, 40) and 0.7 ps late at its end (codes 56, 60), and the first cycle 7.9 ps
  early at the start. The step after the coarse step then carries that error on top of a fine
  step, 6.7 ps at code 37. The settled four-code advances also fall across the quadrant (16.8 ps
  at codes 32-36, 14.1 ps at 56-60), but less than the second-cycle ones.
- Cause: every enable of a moving unit switched at one instant, a fixed delay after slice I's
  crossing. The crossing moves with the weight, so the switch lands at a different point of the
  mixing node's waveform at each weight, and the node is left off its new waveform by an amount
  that depends on the weight and decays over about two cycles. Unequal unit weights cannot remove
  it, because they scale the advance but not the error of the second cycle.
- Fix: each tri-state has its own enable nets (xp, xn, yp, yn a unit, in pi_ctl). An enable turns
  off at once through a bypass device and turns on through 70 kohm and 1 fF, so a unit leaves its
  old bank before it joins the new one and joins the bank lagging by about the input spacing as
  if it had always driven it. Tune decks, second cycle against the third: 100 kohm left it 0.8 to
  1.5 ps early at every code at ss_cold, and 50 kohm 1.2 ps early at code 60 at ss_hot, while 70
  kohm kept it within 0.9 ps at both slow corners. The fine capacitor went from 0.27 to 0.25 fF,
  because the first fine step after a coarse step stays the largest at ss_hot. This adds 32
  devices (564 against 532).
- Figures (`signoff sim signoff/tickcleantx.toml pi --corner ss_hot` and `--corner ss_cold`, on
  commit 01fdafa): largest step 5.50 ps at ss_hot and 5.18 ps at ss_cold, 0 reversals, no lost
  edge, narrowest pulse 178.6 and 171.7 ps (169.3 and 145.8 before), first-cycle error 2.39 and
  2.48 ps (5.23 and 5.33 before).
- What failed next: the lane at ss_cold (`python3 benches/lane/lane.py --bench lane --corner
  ss_cold` on commit 072ff0b) carried PRBS7 with 0 errors over 127 bits, with retiming margins of
  77.3 and 35.9 ps (E setup and hold) and 76.9 and 35.1 ps (O). But its alignment table read code
  66 late (phase -2.8 ps) between early codes 63-65 and a tie at 67, so the turn came at 67 while
  training ended at 64 (trained_code_distance 3, lane_early_fraction 1). Code 66 was held right
  after a step down from 69. In the pi bench's dynamic run, the first period after a one-code step
  is also further off than before (dyn_max_period_dev_ps 12.2 and 18.8 ps, against 8.7 and 13.4).
- Cause: not separated. The likely one is the step down. A unit that moves toward the leading
  bank needs the new bank to join at once and the old one to leave later, and the enables here
  do the opposite. The drift after start-up is unchanged (7.4 and 5.8 ps a cycle, R16), so the
  table is still taken while the phase settles.
- Fix: none in the listed cell, which stays as it was. The circuit stays in the history at
  01fdafa. The next try delays the lagging bank's enables on both edges (bank Y in quadrants 0 and
  2, bank X in 1 and 3), so that a step up leaves a gap and a step down an overlap.

## alignment run: no turn in the table and a trained code 2 codes off under mismatch (attempt 1)
- What failed: the mismatch sweep at ss_cold (`make mismatch-sweep`, commit bf151c9, five seeds
  measured) found no early-to-late turn in the four-code alignment table at four of five seeds.
  At seed mm_s4 (5407) the trained code 68 lay 2 codes from the turn at 66 that the further
  codes found, against 1 (R18). The bbpd offset reached 6.45 ps against 3 ps, and four of the
  five seeds missed it (−5.06 to +6.45 ps).
- Cause: the table is placed from the replica's phase at 2 ns, when the listed interpolator
  still moves 23 to 26 ps a cycle (R16). With mismatch the estimate lands up to 5 codes from the
  turn (mm_s4: table at codes 60 to 63, replica 17 to 20 ps early), so the model's stand-ins
  extend the table by the nominal step and the training ends beside the turn.
- Fix: none yet. The offset row stays on the pending list. The distance row met at every corner
  on the bench's two seeds, so it is not on the list.

## duty path: no operating point at tt under mismatch seed mm_s1 (attempt 1)
- What failed: the mismatch bench under signoff at tt (commit e7696b1, subcircuits sorted
  before the draw), seed mm_s1 (5101): the duty path's operating point stopped with "Timestep
  too small; trouble with node ckin_p" after gmin and source stepping. The bench exits non-zero,
  so every mismatch row at tt goes unmeasured. Seed mm_s2 ran through at tt.
- Cause: the draw itself. The same operating-point deck converges without mismatch (1.3 s) and
  with the same seed drawn in the order that signoff gathers the cells (1.8 s). Which devices
  set it was not found.
- Fix: none yet. The duty run has no start other than its operating point, which the alignment
  run also needs for the bias line.

## pi: restored mixing node (attempt 20)
- What changed: the self-biased first stage (R12) left each mixing node with a memory of about
  1 ns through the units' output conductance and 3 ns through the feedback (R20). In the new cell
  each node is restored to vddd while both of its banks are low and then discharged by 16
  identical one-fin units, w from the leading bank's rise and 16 - w from the lagging bank's.
  Every unit sees the same node voltage, so the node reaches the detector's trip point when the
  units' summed on-time reaches a fixed amount, and the crossing moves by 125/16 ps a unit
  whatever the units' current, as long as it falls after the lagging units start and before the
  windows close. A set-reset latch takes ck0's rise from node m and ck180's from node mb.
- What failed on the way (static tune decks of the whole pi with three mux4 loads a phase, codes
  held, ideal quadrature through 50 ohm):
  - Restore through two 6-fin devices in series: the node came back only to 0.13 V in the 100 ps
    that both banks are low, and no code crossed. A single restore device of 96 fins, gated one
    stage from the bank nets while the units' gates take two, restores to within 4 mV of vddd at
    ss_hot.
  - Mixing capacitance as an ideal 170 fF capacitor (cap_scale 1.15 at ss, 0.85 at ff): at
    ss_hot code 31 the node did not reach the trip point before the windows closed and ck0 stopped
    after two edges, while at ff_cold the crossing with every unit on the leading bank came before
    the lagging units started (step 31 to 32 6.9 ps). A MOS capacitor of 3000 fins follows the
    units' drive over the process corners: code 0 to 32 then took 125.1 ps at tt and ss_hot and
    126.0 ps at ff_cold, every code crossed at every corner tried.
  - Set and reset taken as levels, and as pulses three one-fin inverters wide: a node stays low
    until its restore, past the other node's crossing, and the narrow pulse reached only 0.55 V
    at ss_hot, so the latch never turned. Pulses five inverters wide after a sharpening stage
    turn it at every corner tried.
  - A restore gate whose two series devices took the bank nets in a fixed order loaded them
    unequally: code 0 to 32 came 126.3 ps at tt and 126.7 ps at ss_hot. Two stacks in opposite
    order gave 125.1 ps at both.
- Tune-deck figures on the listed cell (ck0 phase from the fourth cycle of a held code): fine step
  (code 0 to 1, before the last change) 4.2 ps at tt, 3.9 ps at ss_hot, 4.3 ps at ss_cold, 4.5 ps at ff_cold; ck0 to
  ck180 250.1-250.4 ps and ck0 to ck90 125.0 ps at every corner; a held code moved 0.00-0.06 ps
  between its third and fourth cycle. The bench figures (every code, the second cycle after each
  change, the dynamic run) are in the datasheet with their run.
- What failed next: in the alignment run of the lane and model benches, the first table code is
  a step of several codes across the seam at code 64 (64 to 51 at tt, 64 to 60 at ff_cold), and
  slice Q' lost one ck90 and one ck270 rise (scratch run of the alignment path, and a tune deck
  of the whole pi with the step from 64 to 51 at ck0 + 300 ps). The step flipped bank X's
  polarity inside node mb's restore window, so the restore lasted 25 ps and left the node at
  0.37 V, just above the trip point. The node then crossed again without a clean detector
  edge, the latch took no reset pulse and ck90 stayed high a cycle.
- Fix: a second restore device on each node, held on by a small latch from the moment both
  banks are low until the node is above 0.45 V, against the units if need be. In a whole restore
  window it turns off long before the units start, so the static figures moved by under 1 ps
  (code 0 to 32 125.1 ps at tt and ss_hot). The same step from 64 to 51 at tt then lost no edge:
  ck270's first period after it was 342.6 ps and the next 606.4 ps, ck90's 451.2 and 499.9 ps.
- Still open: the restore completion mends a restore cut short, not one that a step skips. At
  ff_cold the step from 64 to 60 moved node mb's restore window of slice Q' past the moment of the
  step, so the node stayed low for a whole cycle and ck90 and ck270 lost one rise each (983 and
  984 ps periods, tune deck with the step at ck0 + 300 ps). With sx then formed ahead of its own
  flop (so that it cannot glitch when c6 and c5 change together, at 63 to 64 and 127 to 0) the tt
  step from 64 to 51 lost one rise of each again (949 and 951 ps) and ff_cold's stayed lost.
  Steps of one code are the ones the loop makes, and a seam step of one code moves a restore
  window by 125 ps, to next to the old one, so it cannot skip one; the dynamic run of the pi
  bench is the check. The alignment run's first step is one of several codes, so the run holds
  a code whose judged cycle lacks a rise once more (align_codes_held_again).
- Still open, the one-code step down across a seam (pi bench dynamic run, and a tune deck of the
  whole pi at ss_hot stepping 33, 32, 31, 32, 31, 30): a step down across a seam moves each node's
  restore window 125 ps earlier, and the new code reaches slice I's node m about 90 ps after its
  crossing, inside the new window or after it. At ss_hot the restore then lasted 60 ps and the
  completion device stopped at 0.44 V, where the second detector trips, so the node crossed
  from 0.44 V: ck0 came 140 ps early (periods 360.4 and 636.1 ps) and ck180 was high for 115 ps.
  On the cell before the completion device the same steps lost ck0 rises (pi bench, 32 lost or
  extra edges at ss_hot and 10 at ss_cold, snapshot of 06:10). The unsafe instants of the four
  nodes together cover most of a cycle, so no single capture phase avoids them. Fix, not yet
  made: hold the units of a node off while its completion device runs and release them only
  once the node is back near vddd, so that a cut restore gives a late first cycle, never an
  early or a lost one.
- Cost: the cell has more devices than attempt 19 (the 2 + 4 + 1 decode, four nodes of 16 units),
  and a static deck of the whole pi with its loads took about twice the CPU time a simulated ns
  of the same deck on the old cell (118 against 63 CPU s for 2.5 ns at tt).

## duty path: no operating point at tt under mismatch seed mm_s1 (attempt 2)
- What failed: as in attempt 1. The duty deck alone with seed mm_s1 at tt (commit ff1e69a, run by
  hand) went through gmin stepping, source stepping and the transient operating point, and stopped
  with "Timestep too small; trouble with node ckin_p" after 64 CPU s.
- Cause: the operating point exists, and ngspice's stepping does not reach it. Given the seedless
  circuit's operating point as a .nodeset, Newton converges on the seeded one in 0.06 CPU s. With
  the draw kept on three of the duty path's four cells (bias, clkbuf8, rtlatch, cmlmux) and taken
  off the fourth, each of the four decks converged in 1.1 to 1.5 s. Only the full draw fails, so no
  single cell sets it. The largest move from the seedless point is on the inner node xb of latches
  E1 and O1, from 0.11 to 0.27 V.
- Fix: a netlist that carries a draw now starts the duty run from its own operating point, solved
  from the seedless one (commit 1e9bef9). The duty run first solves the seedless circuit's operating
  point, gives it as the .nodeset of the seeded circuit's operating point, and starts the transient
  from that point. The model and lane benches' duty run is unchanged. A start from a uic supply ramp
  was not taken, because the run measures the pad's step response from 0.19 ns. Where stepping found
  the point before, the two starts agree within 175 µV on every node (mm_s1 and mm_s2 at ss_hot and
  ss_cold, mm_s2 at tt). The duty tables of mm_s2 at tt and mm_s1 at ss_hot agree within 1e-7 ps,
  and so do the supply sensitivity, the swing and the edge. The start costs 0.7 to 0.9 CPU s at tt
  and about 7 CPU s at ss_hot, as the single operating point did before.
- Result: `signoff sim signoff/tickcleantx.toml mismatch --corner tt` at commit e2a1fec measured
  both seeds in 1266 CPU s. At mm_s1 the table (codes 72 to 75) has no turn, the codes held after
  training put it at 75.5, and the trained pi_code 77 lies 1.5 codes from it. The bbpd offset is
  +2.79 ps, dcc 7 gives −0.41 ps even − odd, and the sampler's offset is −10.5 mV. At mm_s2 every
  figure equals that of commit e7696b1 (turn and pi_code 75, dcc 7, +5.10 ps, +0.41 ps, −13.5 mV).
  Worst figures at tt: bbpd offset 5.10 ps (limit 3 ps), trained code distance 1.5 (limit 1),
  even − odd 0.41 ps (limit 2 ps). Runs by hand at commit 56cb32a at ss_hot and ss_cold gave the
  figures of e7696b1 again.

## alignment run: 6 ns run on the listed interpolator (attempt 1)
- What was built: the run reads the first code (64) on its first ck0-launched replica rise after
  0.25 ns, which gives the estimate, and steps vddd up 20 mV right after it. The same code's
  ck0-launched rise a cycle later, launched by the ck0 rise that captures the first table code,
  gives the supply sensitivity, and vddd returns. Five codes follow, each held two 2 GHz cycles
  and judged on the second. A code is chosen 300 ps into the previous code's judged cycle, from
  the codes judged so far and the first rise of that cycle: the free code of the five centred on
  the turn's guess that lies nearest the last code held. The codes held after training are gone.
  The rise split is now the ck180-launched rise less the ck0-launched one, less 250 ps, and
  align_rise_split_ps_max gives its largest size.
- Found on the way: in the 7.4 ns run (model bench at tt, ff1e69a) every code after the first was
  altered 50 ps after the ck0 rise meant to capture it. ngspice ignored the stop time in the past
  ("command 'stop' would set breakpoint in the past"), so the code was captured a cycle later and
  judged on the first cycle after its capture, not the second. The new run refuses a stop time
  in the past, and it takes the judged cycle from the ck0 rises seen.
- What failed: with the listed interpolator (`python3 benches/lane/lane.py --bench model --corner
  tt`, tree of 31ff9d5), ck0 had no rise between 0.13 and 0.84 ns, so the first read came at
  0.885 ns and the run ended at 6.38 ns instead of about 5.9 ns (418 CPU s, against 7.42 ns and
  430 CPU s before). The replica moved 27 ps within the cycle after the step, so the sensitivity
  read -1.355 ps/mV (-0.106 ps/mV at 7.4 ns before). The splits were -29.95, -38.35, -9.89, -2.47
  and +1.29 ps at codes 76, 71, 70, 69 and 72, in the order held. The early fractions read 1, 1,
  0.5 and 1 at codes 69-72 and 0.5 at 76, so the table's turn came at a tie (71.0), and training
  ended at code 75, 4 codes from it.
- Cause: the listed interpolator is not settled in the first nanoseconds (R16, R20), and its
  split makes one rise a poor guide for the next code (code 76's first rise read 28 ps late).
- Fix: none in the run. It is built for an interpolator that settles within a cycle.

## alignment run: 6 ns run on the restored-node interpolator (attempt 2)
- What was run: the run of attempt 1 (commit cd2fa81) with the restored-node interpolator copied
  over blocks/pi.sp for these runs only (snapshot2 of the restored-node cell, not listed here):
  `python3 benches/lane/lane.py --bench model --corner C` at four corners.

| corner | codes in the order held | turn | trained | split, largest, ps | sensitivity, ps/mV | run, ns | CPU s |
|---|---|---|---|---|---|---|---|
| tt | 51 (not judged), 51, 50, 49, 48 | 49.5 | 50 | 2.92 | +0.108 | 5.89 | 460 |
| ss_hot | 69, 68, 67, 66, 65 | 66.0 | 66 | 3.85 | -0.125 | 6.01 | 428 |
| ss_cold | 75, 74, 73, 72, 71 | 71.5 | 72 | 2.94 | -0.192 | 6.01 | 476 |
| ff_cold | 60 (not judged), 60, 59, 58, 61 | 59.5 | 60 | 2.26 | +0.109 | 5.91 | 593 |

- The table read early at the trained code - 1 and late at the trained code + 1 at all four
  corners, and every trained code lay within 0.5 codes of the turn. The lane bench at tt (`--bench
  lane --corner tt`, same copy) gave bbpd_early_code_minus_1 = 1, bbpd_early_code_plus_1 = 0,
  trained_code_distance 0.5, the lane's replica 0.25 ps behind the table at code 50, and a far
  eye of 188.1 mV and 0.844 UI with no errors (1664 CPU s, 1079 of them the lane).
- What failed: at tt and ff_cold the first table code, a step down across the seam at code 64
  (13 and 4 codes), had one replica rise in its judged cycle. A scratch run of the tt case with
  ck90 and ck270 saved showed ck90 without a rise from 1.07 to 2.02 ns and ck270 from 0.82 to
  1.77 ns, while ck0 and ck180 ran on. The run held the code again and judged it, but the bench
  exits non-zero (align_codes_not_judged = 1). At ss_hot and ss_cold the run ended 8 and 12 ps
  past 6 ns, because ck0's first rise at code 64 came at 0.486 and 0.467 ns. The supply
  sensitivity carries the first code's own drift: without the step (same scratch run) its two ck0-launched
  rises at tt moved -3.40 ps, against +2.16 ps with it, so the step alone moved the replica about
  +5.6 ps (+0.28 ps/mV), not the +0.108 ps/mV printed.
- Cause: the lost edges belong to the interpolator (slice Q after a step across a seam). The
  run's length and the sensitivity come from reading the first code in the first nanosecond.
- Fix: none yet. A first code near 56 would move ck0 about 31 ps earlier and the run's end with
  it. A cleaner sensitivity needs a read at least a cycle after power-up, which costs 0.5 ns.

## pi: ck0 rises lost at every down step across a seam (attempt 20)
- What failed: the restored-node cell (snapshot2, blocks/pi.sp at 0e98f74) on the pi bench at
  870c057 (`signoff sim signoff/tickcleantx.toml pi --corner ss_hot,ss_cold -j 2`). In the
  dynamic run, the cycle that should first show a step from a seam code to the code below it (32
  to 31, 64 to 63, 96 to 95, 0 to 127) has no ck0 rise at ss_hot: ck0 stays low for 742 ps and
  ck180 high for 759 ps, from 204.649, 206.649, 210.275, 212.275, 215.899, 217.899, 221.525 and
  223.525 ns (both passes of each seam, bits at both ends of the window). That is 32 lost or extra
  edges. At ss_cold 10 ck0 rises were not found near their prediction (204.88 to 222.76 ns), and
  ck0 carries low pulses of 70.8 and 71.5 ps at 212.269 and 223.519 ns (10 lost or extra edges). The
  spacing row also misses at ss_hot: ck180 lies 4.32 to 4.33 ps late after the first held rise of
  codes 31, 63, 95 and 127, where that rise is 4.1 ps early, and within 0.45 ps after the second.
  After each capture rise, ck180 moves 9.7 ps at both corners while a fine step is 3.3 to 4.1 ps.
- Figures met: largest step 4.65 and 4.32 ps, 0 reversals, second cycle within 0.062 and 0.075
  ps of the third, drift 0.023 and 0.016 ps a cycle from 1 ns (re-taken from the runs' saved
  waveforms by the bench at 6a23a7f, because the bench at 870c057 stopped at the bus check).
- Cause: not separated. The lost rise follows the step on which lx changes (X stops leading)
  and every unit moves bank at once, so the likely cause is the window gates (gxn, gyn) changing
  while a node discharges. It was not simulated apart.
- Fix: none in this attempt. Snapshot4, below, is the next cell.
- Snapshot4 (blocks/pi.sp at f4cef09: sx from its own flop, restore completion) on the dynamic
  run alone (`python3 benches/pi/pi_bench.py --corner C --codes 4 --seams 32,64,96,0`, bench at
  f4cef09): ck0 rises are still lost, 18 lost or extra edges with 8 rises not found at ss_hot
  (first near 15.39 ns) and 4 with 2 at ss_cold, narrowest pulse 110 and 137.5 ps. The whole
  sweep was not run on it.

## lane: data a cycle late at ss_hot with the restored-node interpolator (attempt 1)
- What failed: the lane bench at ss_hot on 46d0f57 (`python3 benches/lane/lane.py --bench lane
  --corner ss_hot`) stopped with "data started at 6.64 ns: room for 126 bits only". The same
  commit at tt, ss_cold and ff_cold carried PRBS7 with 0 errors over 127 to 129 bits.
- Cause: the reset was released at 1.5 ns, close to a ck0 rise at ss_hot (the alignment run of
  the same commit read ck0 rises near 0.5 ns plus whole periods), so the synchroniser took the
  release a cycle later.
- Fix: the release moved to 1.25 ns, between ck0 rises at the slow corners. ck0 runs from about
  0.5 ns after the supply ramp at every corner (tune decks of the whole pi from a ramp, and the
  alignment runs), and an earlier release can only start the data earlier. The first lane run
  on the fix is the sign-off run of this change.

## pi: no ck0 with every wire load doubled (attempt 20, open)
- What failed: in the sign-off run of this change, the lane points with every wire load doubled
  (wire_scale = 2, the stretch row's point) stopped at tt, ss_hot and ss_cold with "alignment: no
  ck0 rise between 0.250 and 1.250 ns"; at ff_cold the same point ran, its first replica rise at
  0.927 ns. The plain points at the four corners ran, with 0 errors.
- Cause: not separated; the run saved no interpolator node. The suspects are the latch's set and
  reset pulses, five inverter delays wide after a sharpening stage: three delays were too narrow
  to turn the latch at ss_hot with plain wires, and doubled wires slow the detector's edge and
  the pulse stage alike.
- Fix: none yet. A tune deck of the whole pi at wire_scale = 2 from a supply ramp, with the
  detector, pulse and latch nodes saved, is the next step.
- Cause found: the latch's set and reset pulses ended before the latch had turned. A tune deck of
  the whole pi as tx_lane drives and loads it (the lane's quadrature through 50 ohm, mux E, O and
  R on every phase with 1 fF of net times wire_scale, vddd ramped from 0 in 100 ps, code 64
  through 1 kohm and 5 fF, 2.5 ns, slice I's nodes saved) showed both mixing nodes crossing and
  both pulse stages firing at every corner with doubled wires. Only the latch failed. At tt each
  reset pulse (11.3 ps below half supply) lifted qb to 0.48 V and let it fall back, at ss_hot to
  0.38 V, and at ss_cold, where the latch powered up the other way, each set pulse lifted q to
  0.38 V. The pulse nets (sn, rsn) and the latch nets (q, qb) are small, so their 0.15 fF of wire
  is a large part of each. Doubled, it slowed the pulses' fall from 5.2 to 6.6 ps (80 to 20 %, tt)
  and the latch's turn with it, while the inverters that time the pulse carry no wire load. With
  plain wires the set pulse already ended 0.4 ps (ff_cold) to 3.2 ps (ss_hot) before qb crossed
  half supply, and the latch finished on its own feedback. At ff_cold the latch turned with
  doubled wires, but it had powered up with q high, so ck0 waited for the first reset pulse
  (0.655 ns) and first rose at 0.927 ns, the sign-off run's figure. The lane's window of 0.25 to
  1.25 ns is not the cause.
- Fix (commit 37587fe): four more inverters in each pulse stage, so that each pulse is nine
  inverter delays wide and lasts until the latch has turned. With doubled wires the pulses are
  22.0 ps wide at tt, 27.5 at ss_hot, 23.9 at ss_cold and 18.1 at ff_cold. Seven delays also
  started every corner with doubled wires, and both slow corners at 2.5 times the wire load, but
  not ss_hot or ss_cold at three times. Nine delays start every corner at three times. The change
  adds 16 devices, all in pi_slice's pulse stages.
- Start at code 64 in the tune deck, first ck0 and ck180 rise from which every period is 500 ps
  within 20 ps (ns):

| corner | wires x1, before | wires x1, after | wires x2, before | wires x2, after | wires x3, after |
|---|---|---|---|---|---|
| tt | 0.448, 0.697 | 0.448, 0.697 | none | 0.467, 0.716 | 0.485, 0.734 |
| ss_hot | 0.498, 0.745 | 0.497, 0.745 | none | 0.528, 0.776 | 0.558, 0.805 |
| ss_cold | 0.980, 0.730 | 0.980, 0.730 | none | 0.508, 0.758 | 0.535, 0.784 |
| ff_cold | 0.415, 0.666 | 0.415, 0.666 | 0.927, 0.677 | 0.927, 0.677 | 0.938, 0.688 |

  The late ck0 at ss_cold with plain wires and at ff_cold with doubled wires comes from the
  latch's power-up state, not from the pulses, and the fix leaves it as it was.
- Held phase with plain wires (the same deck from a ramp at code 0, then codes 1, 31, 32 and 64,
  each held five cycles and changed 245 ps after a ck0 rise; ck0 on the fourth cycle after the
  capture), after the fix less before, in ps:

| corner | 0 | 1 | 31 | 32 | 64 | ck180 - ck0 |
|---|---|---|---|---|---|---|
| tt | +0.026 | +0.039 | +0.020 | +0.027 | +0.028 | -0.01 to -0.02 |
| ss_hot | -0.375 | -0.357 | -0.378 | -0.377 | -0.374 | -0.13 to -0.14 |
| ss_cold | -0.167 | -0.232 | -0.221 | -0.166 | -0.170 | -0.09 to -0.11 |
| ff_cold | +0.058 | +0.058 | +0.057 | +0.058 | +0.058 | 0.00 to +0.01 |

  The aim of a move under 0.2 ps is missed at ss_hot (every code) and at ss_cold (codes 1 and
  31). Before the fix q sagged from 80 to 76 % of vddd at ss_hot after the set pulse ended, and
  the longer pulse removes the sag, so ck0 comes earlier. Seven delays moved every phase the same
  within 0.02 ps, so the move comes from a pulse that outlasts the latch's turn, not from its
  length. Every code moves
  alike within 0.07 ps, so the steps barely change (0 to 1: 4.273 to 4.208 ps at ss_cold, 3.916
  to 3.934 ps at ss_hot).
- Model bench with doubled wires on 37587fe (`python3 benches/lane/lane.py --bench model
  --corner C --at wire_scale=2`):

| corner | first read, ns | codes in the order held | turn | trained | run, ns | CPU s |
|---|---|---|---|---|---|---|
| tt | 0.518 | 74, 73, 72, 71, 75 | 73.0 | 73 | 6.02 | 246 |
| ss_hot | 0.606 | 52, stopped | - | - | - | - |
| ss_cold | 1.072 | 60 (held again), 60, 59, 58, 57 | 58.0 | 59 | 6.50 | 246 |
| ff_cold | 0.964 | 55 (held again), 55, 54, 53, 56 | 54.5 | 55 | 6.40 | 289 |

- With plain wires on 37587fe (same command without --at), the model bench's table turned at
  49.5 (trained 50) at tt and at 66 (trained 66) at ss_hot, as on the cell before (alignment run,
  attempt 2), in 205 and 185 CPU s.
- What failed next: at ss_hot the first table code, 52, is a step of 12 codes down across the
  seam at 64, and the run stopped with "alignment: no ck0 rise between 1.256 and 1.806 ns". This
  is the open step down across a seam ("pi: ck0 rises lost at every down step across a seam").
  The tune deck with the same step (64 to 52 at 0.828 ns, ss_hot) lost one ck0 and one ck180 rise
  with doubled wires (ck0 from 1.025 to 1.978 ns). Bank Y's polarity flip left a 0.15 V glitch on
  yb that did not open node m's restore window, so m stayed low until its next restore. With
  plain wires the glitch opened a partial restore to 0.45 V, and ck0 rose 333 to 337 ps after
  the rise before it, the same before and after the fix. With plain wires at ss_hot the table
  steps up from 64 instead (codes 66, 67, 68, 65), so the plain point does not meet it. At
  ss_cold and ff_cold the first step (64 to 60, 64 to 55) lost a replica rise, and the code was
  held again. At ss_cold slice Q' ran
  only from 1.13 ns, so the first ck0 rise (0.506 ns) launched no replica rise and the run ended
  at 6.50 ns, past its 6 ns.

## lane: first PRBS7 bit at the pad at 6.0 ns, so tx_lane stays 15 ns (attempt 1)
- What failed: the 12 ns lane of the CI budget (R22) needs PRBS7 at the pad by about 3.6 ns. The
  lane bench at tt and ss_hot (`python3 benches/lane/lane.py --bench lane --corner C`) put bit 0
  at the pad at 6.010 and 6.143 ns (data_start_ns). The first bit compared at the far end, bit 4,
  leaves the pad at 6.260 and 6.393 ns (first_bit_at_pad_ns). A 12 ns stop would compare 85 to 87
  bits, not a PRBS7 period. The 15 ns run ends 0.55 ns (tt) and 0.42 ns (ss_hot) past the
  shortest stop that still compares 127 bits (stop_slack_ns).
- Cause: the logic's start is still long. In manual mode the first bit reaches d 4.5 ns after the
  reset release (logic bench, tx_cosim_manual): three ck0 stages of the reset synchroniser, two
  stages of the word domain's release on word_clk's cycles, then the PRBS word through word_in
  and the 16:8 stage. The single clock tree of R21, with the first bit at d about 1 ns after the
  release, is not built yet.
- Fix: none in the bench. T_STOP stays 15 ns until a run shows the short start. With the present
  window (two UIs after the first crossing, the far end's 0.25 ns wait, one bit spare at each
  end) a 12 ns stop compares 127 bits only when bit 0 reaches the pad by 3.56 ns, and 129 bits by
  3.44 ns. T_DATA (3.0 ns) must then move below the new start, or the window starts on a later
  crossing.

## pi: cut restores at a seam, mended by holding the units (attempt 21)
- What failed: the one-code step down across a seam of attempt 20 (pi_dynamic_edges). A tune
  deck of slice I' at ss_hot (the pi bench's deck with the code bus from PWL sources) showed the
  cause. The step moves node m's restore window 125 ps earlier, and the new code reaches the bank
  nets about 140 ps after m's crossing, inside the new window. Both banks were then low for only
  20 to 35 ps, rg fell to 0.28 to 0.36 V, and the completion latch of attempt 20 did not set
  from so short a pulse. The node stayed near 0.1 V for a cycle and the ck0 rise was lost (995.9
  ps periods at seams 96 and 0).
- Fix, in three steps, each on the same tune deck at ss_hot:
  - Units held off by the latch (cx = nor(gxn, ka)), release two gate delays after hi trips,
    completion device 96 fins: seams 32 and 64 clean, seams 96 and 0 still lost a rise, because
    the latch did not set.
  - Latch set also straight from the bank nets (two series PMOS on xs and ys) and kq's set device
    4 fins: no lost rise at any seam, but the first period after each down step was 471 to 473 ps
    against 496 ps, because the completion let go with the node at 0.63 V of 0.665 V.
  - Completion device 192 fins, driven through a 16-fin buffer: the first period after the down
    steps was 496.1 ps at seam 96 and 497.5 ps at seam 0 (ideal 496.1 ps).
- Figures on the pi bench's dynamic section, every seam both ways (`python3
  benches/pi/pi_bench.py --corner C --codes 4`, with the bench's new integration settings, one
  thread each): 0 lost or extra edges at tt, ss_hot and ss_cold, largest period change after a
  one-code step 5.7, 4.5 and 4.4 ps, narrowest pulse 233.1, 225.5 and 228.6 ps, second-cycle error
  0.037, 0.015 and 0.051 ps. Codes 0 to 15 at ss_hot (trapezoidal integration, against the cell
  of attempt 20 on the same run): largest step 4.22 against 4.28 ps, fine steps 3.89 to 4.22
  against 3.58 to 3.86 ps, coarse steps 7.64 to 7.79 against 7.78 to 7.89 ps.
- Steps of several codes across a seam (pi_multicode_seam_step), on the same tune deck of slice I'
  with Gear integration: 96 to 83 and back at tt, and 96 to 92 and 32 to 28 and back at ff_cold,
  the cases that are slice Q''s 64 to 51 and 64 to 60 one quadrant on. No rise was lost; the
  first period after each jump was 447.8 ps at tt (ideal 449.3) and 483.8 ps at ff_cold (ideal
  484.4).
- Cost: 24 devices a node more (about 96 in all); the dynamic run took 8.1 against 7.6 CPU s a
  simulated ns at ss_hot.

## pi bench: lost time step at tt and ff_cold (attempt 4)
- What failed: the pi bench at tt and ff_cold (never run before in that form) stopped with
  "Timestep too small ... trouble with node i_p" at 19.7 ns (tt) and 0.29 to 5.3 ns (ff_cold),
  on the cell of attempt 20 and on attempt 21 alike (tune decks and `--codes 4` runs). A 2 fF
  capacitor on each quadrature input, rshunt alone, and Gear integration alone did not help.
- Change: the bench takes the lane's integration settings (Gear, reltol 1e-3, abstol 1 nA, vntol
  10 uV, rshunt 1 Gohm). The dynamic run (`--codes 4`) then ran through at all four corners, at
  8.8 against 8.1 CPU s a simulated ns at ss_hot. Gear moves every phase by about 0.45 ps alike
  (the cost note below).
- Still open: the whole sweep at e94d396 lost its time step at tt at 28.53 ns and at ff_cold at
  70.10 ns (`make pi-corners`), and at the crossed corners ss_cold_high at 19.00 ns and ff_slow_rc
  at 16.98 ns (`python3 benches/crossed/crossed.py --case C --bench pi`), always at node i_p. On
  the cell before the latch's nine-delay pulses (e0dd850) the two crossings had stopped at 4.97
  and 1.94 ns. Two more tries did not mend it: 1 fF of net on each quadrature input (tt then
  stopped at 8.48 ns, the crossings at 7.48 and 22.99 ns), and itl4 = 100 (tt and both crossings
  stopped at exactly the same instants as without it). So it looks like a point where the device
  equations do not converge, not a matter of step size or iteration count. The tt stop comes
  1 ns after the fine bit is set. The whole sweep at e94d396 ran through at ss_hot and ss_cold
  (1531 and 1688 CPU s), and at the crossings ss_fast_rc and ff_hot_low.


## pi bench: CPU cost over its budget (attempt 1)
- What failed: the bench cost 3621 and 3892 CPU s (ss_hot, ss_cold) in the sign-off run named in
  the README, against 1200 CPU s a corner. No cut found here that keeps every judged phase within
  0.1 ps of the 2 ps run comes near it.
- Levers measured on this machine, on the 16-code run (`--codes 16 --seams ''`) and the dynamic run
  (`--codes 4 --seams 32,64,96,0`) at both slow corners, and on 3 ns scratch decks of the bench's
  own deck at ss_hot (2 ps lies 0.04 ps from 1 ps there):
  - A 3 ps step limit moved the phases of codes 1-15 by 0.08 to 0.29 ps at ss_hot for 0.72 of the
    CPU time, and ss_cold lost its time step at 4.49 ns (node i_p). At 4 ps both corners lost it
    near 0.5 ns. A 2.5 ps limit moved ck0 by 0.19 ps on the scratch deck.
  - Gear integration at 2 ps moved ck0 by 0.45 ps. A tighter truncation-error control (chgtol
    1e-17) at a 4 ps limit took as many time points as 2 ps and moved ck0 by 0.1 ps.
  - The mux4 loads as gate fins only (18 n and 24 p fins a phase, channels at the rails) cost 0.72
    to 0.75 of the CPU time, but every phase came 1.12 to 1.23 ps (ss_hot) and 0.73 to 0.83 ps
    (ss_cold) later.
  - reltol 2e-3, abstol 1e-9 and vntol 1e-5 each saved 1 to 2 % of the iterations, and KLU saved
    nothing. The eight corners of the PULSE sources in each cycle cost about 8 % of the time
    points, and the same ramps from B-sources (no breakpoints) moved ck0 by 0.07 ps.
  - Each stop of the ngspice process costs about 8 iterations, under 1 % over the 370 stops of a sweep. The
    start (3.3 ns), the seam holds (2 ns), the gap and the tail (3.25 ns) are set by the rows.
- Cause: the 2 ps limit sets almost every step (549 time points a simulated ns), each point takes
  3.4 to 3.8 Newton iterations, and evaluating the BSIM-CMG devices is about 90 % of the CPU time.
  CPU seconds also follow the machine's load. The same 3 ns deck took 13.9 to 17.3 s in three runs
  as other jobs came and went, and the bench cost 7.0 CPU s a simulated ns here lightly loaded
  against 15.4 to 16 in the sign-off run.
- Fix: the three mux4 loads run as one copy at m = 3 (681 devices instead of 753). Against the
  three copies, run side by side over codes 0-91 at ss_cold, it cost 0.91 of the CPU time (924
  against 1012 CPU s). Phases moved by at most 0.015 ps except the second held cycle of code 91
  (0.058 ps), whose first cycle is 1.5 ps off, so second_cycle_err_ps at ss_cold went from 0.035
  to 0.069 ps. The ck180 spacing after the first held rise of code 54 moved 0.06 ps. The whole sweep then cost 1420 and 1566 CPU s here (225.5 ns, load average 5 to 7),
  which scales to about 3300 to 3550 CPU s in the sign-off run. The budget stays missed by 2.8 to
  3 times. The rows fix the simulated time (three cycles a code), so the rest of the gap needs
  fewer devices in the deck or fewer bench points in CI.

## flow: wall time in the fault run (attempt 1)
- What failed: the CI budget (R22). In the sign-off run at 9216418 the flow took 1300 s of wall
  time on two threads (1979 CPU s), and the layout fault runs it again after the spec checks, so
  the flow set most of the faults' 1714 s.
- Fix: the flow runs on four threads. The flow bench at 3d031d8 with NUM_CORES = 4 (`python3
  flow/flow.py`, on a machine loaded with eight ngspice runs) gave every printed figure equal to
  that run's (setup slack -304.76 and -47.75 ps, hold -38.01 and -21.98 ps, clock-to-output 162.69
  and 74.97 ps, 3816 cells, 480.0 um2, 73 drivers without parasitics, 0 violations) in 610 s of
  wall time and 1171 CPU s.

## alignment run: table and training on different ck8 nulls at tt under mismatch (attempt 3)
- What failed: mismatch_trained_code_distance in the sign-off run at 44833d1. At tt both seeds
  trained pi_code 80, while their alignment tables turned at codes 48 and 47.5: 32.0 and 32.5
  codes apart. ss_hot and ss_cold gave 1 and 0.5 codes. By hand at e0dd850, before the latch's
  nine-delay pulses moved every seed's draw, the same seeds turned at 80 and 79 and trained there.
- Cause: 32 codes are 125 ps, one period of ck8, so codes 48 and 80 are the same bbpd null. The
  alignment run reads code 64 at power-up and centres its table on 64 plus the replica phase
  over the step. At tt that phase was -61.6 and -62.3 ps, next to half a ck8 period, so the
  estimate (48.2, 48.1) took the null below 64, while the loop, starting from 64 with the
  replica almost half a period off, walked up to the null above. Which null each picks at that
  edge depends on the sign of a few ps. Both nulls align the lane, but the table around 48 says
  nothing about the code the logic holds.
- Fix, not made yet: the alignment run should centre its table on the null that the loop
  reaches from its start code, for example by taking the replica phase at code 64 in the same
  wrapped range that the loop's decisions use, or by the model's own training run before the
  table. The row stays on signoff/pending with its figures.

## flow: setup and hold of the routed logic (attempt 2, RTL side)
- What failed: attempt 1 above. The cause lay in the RTL's clocking: word_clk left a dividing
  register as the clock of about 400 registers, and the loop's mean ran 1.1 ns in one word.
- Fix: one clock tree (R21). Every word-domain register is clocked by ck0 and advances on a word
  enable that toggles at every ck0 rise. word_clk is a register output that clocks nothing. The
  code bus is launched on ck0, and the 16:8 stage takes its word on the ck0 rises between
  enables. Long paths got register stages of their own, one word a stage, so each fits one
  500 ps ck0 period without a multicycle exception: align_loop's vote, code step, block sum,
  rounding and base add (an update comes every 16 words), dcc_cal's count difference and its
  size, seq's time-out compares and dcc_cal's last-byte count. The word domain's reset is
  released by two ck0 stages. The logic bench at e861154 passes (60 tests, 0 failures), and the
  routed slack comes from the flow on this RTL.
- Attempt 3: the flow's route of e861154 left dcc_cal's count path at -53 ps at the slow corner
  (a sampler byte's popcount and the 16-bit add into the counts in one period, behind an 81 ps
  clock-to-Q). The popcount now has a register of its own, a word before the add. The same run
  left seq's elapsed count at -18.8 ps (its 24-bit increment behind the test for all ones that
  held it at saturation). The count now wraps after 2^24 words, past the longest time-out
  ({0xFFFF, 8'd0} words), so the test is gone.
- Attempt 4: the flow's run with the registered popcount left the same count at -6.9 ps, the
  24-bit increment's carry mapped as one linear chain (401 ps of logic). The count is now a low
  byte and 16 bits of 256-word units above it, the byte's carry registered a word ahead, and the
  time-outs compare the units alone.
- Attempt 5: the flow's run on 275354f (slow-corner setup -35.6 ps) showed that the synthesis
  maps every add or increment wider than about 12 bits as one linear carry chain, 30 to 45 ps a
  stage: seq's count (-35.6 ps), dcc_cal's 16-bit ones count (-34.9 ps) and its 13-bit byte
  count (-15.4 ps). Each of these counts now runs a byte at a time, each low byte's carry
  registered and added to the part above it a word later. dcc_cal writes its totals a word
  after the last byte, when that byte's carry is in. The logic bench passes (61 tests, 0
  failures), with a time-out of 257 units that runs seq's count through its top byte's carry.

## logic: first PRBS bit late at d after the reset's release (attempt 1)
- What failed: the lane's first PRBS7 bit left the pad at 6.0 ns (lane: first PRBS7 bit at the
  pad at 6.0 ns, attempt 1), because d carried it 4.5 ns after rst_n.
- Cause: three ck0 synchroniser stages, two more stages released on word_clk's cycles, a
  registered PRBS word behind a word-clock register in the 16:8 stage.
- Fix: two ck0 stages release the word domain, the PRBS word is read straight from the
  generator's state (so the first word is there out of reset), and the 16:8 stage takes it at
  the first ck0 rise after the release. The first bit leaves d 750 ps after the release, plus
  the clock-to-output (logic bench at e861154, tx_core first_bit_within_a_nanosecond; 900 ps
  in tx_cosim_manual at TCO_D_PS = 150). A two-stage synchroniser at 2 GHz gives each stage
  500 ps to settle.

## logic: manual mode set by a register write after the lane's compared bits (attempt 1)
- What failed: tx_cosim's bring-up script waited three word cycles for the reset synchronisers
  and then wrote MAN_PI, MAN_DCC and CTRL, three word cycles a write. CTRL landed about 14 ns
  after the start, after every compared bit of the 15 ns lane, so the lane's bits and codes came
  from tx_core in training mode and from the wrapper's hold of the codes.
- Fix: the bring-up registers take their reset values from tx_core parameters (MANUAL, MAN_PI,
  MAN_DCC, PRBS_ORDER, BIAS_WAIT), whose defaults are the product's reset values. seq, the loop,
  the duty trim and the code-bus registers leave reset in manual mode at those codes. tx_cosim
  passes them down and writes no register, and its code hold is gone.

## lane: codes read before the co-simulated code bus had its first output (attempt 1)
- What failed: `signoff sim signoff/tickcleantx.toml lane --corner tt` at f09ba6e, the first
  run at the routed delays, stopped at both points with "tx_core drove codes other than
  pi_code 49, dcc 9 (1 and 1 reads differ)".
- Cause: the lane reads the code bus from 0.2 ns. d_cosim's outputs are undefined until the
  first input event plus the clock-to-output, so with 219 ps on the code bus the read at 0.2 ns
  saw 0, and every read from 0.25 ns on saw 49 and 9 (replot of that run's waveforms).
- Fix: the codes are read from 0.3 ns (T_CODES), still before ck0 runs. A replot of the same
  waveforms (`lane.py --replot`) then gave 0 code changes, 0 errors over 129 bits and the first
  compared bit at the pad at 3.26 ns (tt) and 3.386 ns (every wire load doubled).

## lane: first PRBS7 bit at the pad at 6.0 ns, so tx_lane stays 15 ns (attempt 2)
- Fix: the one-tree logic's short start (logic: first PRBS bit late at d, attempt 1) with the
  lane's tx_core built in manual mode (163 ps of clock-to-output on d and on the code bus).
  `signoff sim signoff/tickcleantx.toml lane --corner tt` at 3a5da7c (15 ns) put bit 0 at the
  pad at 3.010 ns (data_start_ns) and the first compared bit at 3.260 ns (first_bit_at_pad_ns),
  3.135 and 3.386 ns with every wire load doubled, 0 errors over 129 bits at both points and
  3.553 and 3.427 ns of room past the shortest stop. T_DATA moved from 3.0 to 2.0 ns, below
  the new start. T_STOP is now 12 ns (R22). The same command at e9f2698, with the 12 ns stop,
  gave the same start, 0 errors over 129 bits and 0.553 and 0.427 ns of room.

## clkbuf8: switched-capacitor trim (attempt 1)
- What was built: each stage-1 input held a fixed offset above the trip point (a replica of stage
  1 gave the trip level, a resistor ratio the offset, about 70 mV at tt), and code k switched
  k of 16 unit capacitors (2.2 fF, 20 fF coupling) to vss on g_p and 16 - k on g_n, so the code
  changed each input's slope and with it the time that the offset costs. The offset must have
  the same sign on both inputs: with g_p above the trip point and g_n below it, the two inputs'
  shares cancel and the code moves nothing, to first order.
- What failed: the bench (`python3 benches/clkbuf8/clkbuf8.py --corner tt`) gave 1.49-2.03 ps a
  code, and the duty path, which steps the code every 250 ps, gave 0.54-3.91 ps a step with
  the small and large steps alternating. The phases' crossing level rose from 0.32 to 0.51 V.
- Cause: a unit switched in takes the charge of its present voltage from the input, which then
  settles through the bias network (160 ps), past the cycle that the duty path judges. A carry
  in the binary code switches several units in and out for a moment, so the odd-to-even steps
  carried more of that charge. The same offset on both inputs also skews the two phases by
  about 9 ps.
- Fix: attempt 2 changes the trim's principle.

## clkbuf8: switched-capacitor trim (attempt 2)
- What was built: each stage-1 input is a capacitive divider, 40 fF from its pin and 16 units
  of cu (binary 1, 2, 4, 8 and 1) whose bottom plates the code drives to vddd or vss, each
  capacitor with a resistor of the same 0.5 ns time constant beside it. A unit moved to vddd
  lifts the input by vddd * cu / Ctot, and the pin's edge reaches the input as Cc / Ctot of
  itself, so an edge moves by cu / Cc of the pin's 25 ps ramp. No charge is left to settle
  after a code change.
- What failed: with 16-fin stage-1 inverters and one-fin decode gates, the bench gave 1.00-1.08
  ps a code at tt but 1.06-1.17 at ss_hot. The duty path read code 8 0.9 ps off its
  neighbours at tt (steps 0.12 and 1.99 ps), and its largest step at ss_hot was 1.46 ps. With
  the decode gates enlarged, the duty path's operating point at tt failed ("trouble with node
  ckin_p").
- Cause: the 8-unit bank changed 35-45 ps after its bit, during the first edge that the duty
  path judges. The step still depends a little on stage 1's speed against its load. The duty
  path adds about 20 % at ss_hot, where the driver's slow edges amplify a duty error on 1010.
  The operating point failed by chance of the stepping, and moving the NOR stacks' 1 Gohm
  stand-ins from vss to vddd let it converge.
- Fix: NOR gates sized with the weight they drive (every bank settles within about 15 ps of its
  bit), stack stand-ins to vddd, stage 1 at 24 fins (16 fins gave 12 % more step at ss_hot than
  at ff_cold, 32 fins 6 % less), cu 0.388 fF. Bench at 2498692 (`python3
  benches/clkbuf8/clkbuf8.py --corner C`, latch and cmlmux loads), tt / ss_hot / ss_cold /
  ff_cold: step 0.988-1.068 / 0.990-1.067 / 1.000-1.094 / 1.019-1.081 ps a code, code 0 to 8
  8.20 / 8.27 / 8.33 / 8.35 ps, code 8 to 16 8.13 / 8.18 / 8.17 / 8.41 ps, supply jitter
  0.312 / 0.339 / 0.393 / 0.246 ps pp, 0.254 / 0.213 / 0.189 / 0.318 mW. The duty-path run
  alone (duty_run of benches/lane/paths.py, called by hand on the same circuit) gave largest
  steps of 1.16 / 1.33 / 1.22 / 1.09 ps and ranges of at least 8.41 / 9.46 / 8.69 / 8.49 ps.

## faults: stage-2 slip on ck_p stops the duty path's operating point (attempt 4)
- What failed: with the switched-capacitor trim, the listed fault (ck_p's stage-2 pull-down at 8
  fins instead of 88) stopped the model bench at tt before any figure. The duty path's operating
  point failed in gmin and source stepping ("trouble with node ckin_p"), and so it did with 18
  fins, with the NOR stand-ins back at vss, and with cu or tau moved by a few percent. The listed
  cell and the same slip on ck_n's pull-down, or on ck_p's pull-up, converge.
- Cause: not found. A bench that stops is no catch.
- Fix: the planted fault moves to ck_n's stage-2 pull-down (88 to 8 fins, the same dropped digit).
  Run by hand at tt on a copy of 2498692 with the patch applied (`python3 benches/lane/lane.py
  --bench model --corner tt`, 397 CPU s): the duty path reads +21.2 ps at code 0, +12.6 ps at
  code 8 and +4.2 ps at code 16, calibration stops at dcc 16 with status 0x42 after 17.6 us, and
  lock_time_us is 1101 against 1000.

## bias: loop phase margin at tt and ff_cold (attempt 5)
- What failed: while vbn's 20 pF was being sized again for the static tail (R19 took the
  clocked tails' gate charge of R11 away), the bias loop, broken at the replica tails' gates with
  the clocks held, showed a phase margin of 35 degrees at tt, 92 at ss_hot, 66 at ss_cold and 9 at
  ff_cold (crossover 1.07 GHz, 87 MHz, 0.50 GHz and 1.92 GHz). A smaller capacitor made it worse:
  at ff_cold 5 pF gave 2 degrees and 2 pF -1.5, and in the tail bench's deck 1 pF oscillated at
  45-49 mVpp on vbn and 3.5-3.9 mA pp of tail current.
- Cause: iref and vbn are both high-impedance nodes. The ideal reference feeds the replica's
  cascoded drain, so the loop gain at 1 kHz is 507 at tt and 1703 at ff_cold (11 at ss_hot, where
  the replica tails sit at the knee), and two integrators leave the phase margin to the parasitic
  poles. vbn's capacitor set the crossover, not a dominant pole.
- Tried: a resistor in series with vbn's capacitor gives the loop its zero (20 pF with 10 ohm:
  75-107 degrees), but it passes the tail's 8 GHz coupling onto vbn: 1.3-1.5 mVpp at tt without
  supply noise against 0.02 mVpp with the capacitor alone, and 2.0-2.3 mVpp at ff_cold with the
  lane's noise against 0.9-1.2 mVpp.
- Fix: the zero sits on iref (2 kohm and 1 pF to vss, no DC current), and vbn keeps a plain
  capacitor of 5 pF. Phase margin 72.5, 72.6, 66.5 and 78.7 degrees at tt, ss_hot, ss_cold and
  ff_cold. With the clocks, the data and the lane's vdda noise (20 mVpp, seeded), vbn's ripple
  times the tail's gm stays within 0.1 mA pp at every corner and below the old 20 pF's figure at
  each. 2 pF with the same zero let 0.18 mA through at ff_cold.
- Runs, at b3ae55a: `python3 benches/tail/cvbn_sweep.py --corner tt ss_hot ss_cold ff_cold` with
  `--loop-only --caps 20p 5p 2p 1p --iref-rc open` (the capacitor alone), `--caps 5p 2p --noise`
  (the zero as listed), `--caps 20p --iref-rc open` with and without `--noise` (the old bias)
  and `--caps 5p` (no noise); the series resistor by `--caps 20p --rz 10 --iref-rc open` at tt and at ff_cold
  with `--noise`, the oscillation by `--corner ff_cold --caps 2p 1p --iref-rc open`.

## flow: one clock tree, first routed run (attempt 3)
- What failed: `python3 flow/flow.py` on the one-tree RTL (e861154, merged at 8bcc108), run
  from the working tree with a first, uncommitted SDC (clocks on ck2[0] and ck2[1], no word_clk
  inside, every path in one ck0 cycle) and the flow settings of 8bcc108, gave a setup slack
  of -483.3 ps at the slow corner and -62.2 ps at the fast one. Hold met (31.2 and 10.5 ps), the
  router left 0 violations, 4220 cells.
- Cause: the platform's full-adder map built dcc_cal's 16-bit count (u_dcc.ones, count_1010,
  count_0101) and seq's elapsed counter as ripple chains of half adders, about 1 ns at the slow
  corner. ck0's tree now carries 500 registers and is about 150 ps deep against ck180's 50 ps,
  so d[7:4] left 220 ps after ck0 (215 allowed) and the half-cycle paths into d_lo missed by
  8 ps. prdata, a flow-through path from paddr, had 90 ps between the input and output delays
  of one ck0 cycle.
- Fix: attempt 4 (adders left to ABC, a denser floorplan, the strongest clock buffers).

## flow: dcc_cal's popcount and count in one ck0 cycle (attempt 4)
- What failed: the same bench and SDC with ADDER_MAP_FILE empty, 45 % utilisation, density
  0.60 and BUFx24/BUFx16f for the tree (flow settings of 6e668f0 but a setup margin of 0) gave -175.5 ps (slow) and -52.6 ps (fast) of setup slack. Hold met
  (20.2 and 6.3 ps), 0 violations, 4153 cells, 538 um2.
- Cause: prdata's flow-through path (-176 ps) was timed in one ck0 cycle, although the bus runs
  on word_clk. dcc_cal's byte_data -> popcount -> 16-bit add -> count path is about 450 ps of
  logic behind an 81 ps clock-to-Q (-53 ps). The half-cycle path into d_lo missed by 2.5 ps, and
  d[7:4] met with 4.5 ps to spare.
- Fix: the word-domain port paths get two ck0 cycles (every register behind them advances on
  the word enable), and the repair margin for setup rose to 20 ps. The count path needs a
  register stage in dcc_cal, an RTL change.

## flow: popcount and 24-bit count in one ck0 cycle (attempt 5)
- What failed: `python3 flow/flow.py` with the flow settings of c5ac292 on the RTL of e861154
  met every fast-corner check (setup 99.2 ps, hold 7.1 ps) and hold at the slow corner, but gave
  -54.7 ps of setup at the slow corner. 0 violations, 4093 cells, 532 um2.
- Cause: dcc_cal added a byte's popcount into its 16-bit counts in the same ck0 cycle
  (u_pack.byte_data -> u_dcc.ones, about 430 ps of logic, -54.7 ps), and seq's 24-bit elapsed
  count tested for all ones in series with its increment (-18.8 ps).
- Fix: in the RTL, the popcount is registered a word before the add (e9f2698) and the count
  wraps instead of saturating (275354f).

## flow: d[3:0]'s half-cycle paths and d[7:4]'s clock-to-output on the deep ck0 tree (attempt 6)
- What failed: `signoff sim signoff/tickcleantx.toml flow --corner tt` at af28285 (popcount
  registered, count still saturating) gave -6.9 ps of setup at the slow corner: seq's count
  (-6.9 ps, fixed in the RTL since) and the half-cycle paths from the ck0 word register into
  d_lo (-3.8 ps). d[7:4] left 213.8 ps after ck0 against 215. Hold 29.7 ps (slow) and 5.2 ps
  (fast), 0 violations, 3996 cells.
- Cause: the ports are timed against the bench's ck0 and ck180, and ck0's tree for 500 registers
  is 100 to 150 ps deep at the slow corner, while ck180's, for d_lo's four registers, is about
  50 ps. Each run placed these paths within a few ps of their limit, on either side.
- Fix: after the tree is built (flow/post_cts.tcl), d[7:4]'s four registers are clocked from the
  tree's root net and two BUFx2 delay ck180's tree by about 35 ps; timing repair then runs on
  that tree.

## flow: long carries in one ck0 cycle (attempt 7)
- What failed: `signoff sim signoff/tickcleantx.toml flow --corner tt` at 8a05156 (RTL with the
  registered popcount and the wrapping count) gave -35.6 ps of setup at the slow corner. Every
  other check met: setup 121.8 ps at the fast corner, hold 26.4 and 9.4 ps, 0 violations,
  d[7:4] at 173.4 ps and the half-cycle paths into d_lo with room. 4051 cells, 530 um2,
  448 s of wall time and 1114 CPU s.
- Cause: seq's 24-bit elapsed increment (-35.6 ps into elapsed[23]), dcc_cal's 16-bit add of a
  byte's ones into ones, count_1010 and count_0101 (-34.9 ps) and its 13-bit byte count
  (-15.4 ps). Yosys and ABC (the platform's speed script) map each carry as one linear chain of
  OR and AND gates, about 40 ps a stage at the slow corner. ABC's delay target has no effect on
  that script, and the flow's alternative adders need its hierarchical mode.
- Fix: in the RTL (a5daa03, fce342b), seq's elapsed count and dcc_cal's ones and byte counts run
  a byte at a time with registered carries. The same command at 68f3287 gave 25.8 ps of setup
  slack (slow) and 119.4 ps (fast), 18.6 and 3.8 ps of hold, 0 violations, 3962 cells, 522 um2,
  in 434 s of wall time and 1132 CPU s.

  lock_time_us is 1101 against 1000. The same run at ss_hot and ff_cold stopped at dcc 16 with
  lock_time_us 1100 (+8.8 and +1.6 ps at code 16); at ss_cold only the duty path was run (+5.4 ps
  at code 16).

## mismatch: whole lane's even-to-odd at ss_cold after the new trim (attempt 1)
- What failed: mismatch_even_odd at ss_cold. The mismatch bench at 2498692 (`python3
  benches/mismatch/mismatch.py --corner ss_cold`, 1165 CPU s) gave 2.32 ps against 2 ps in the
  whole lane at seed mm_s1 (dcc 9), while the duty path of the same seed reads -0.67 ps at dcc 9
  and +0.40 ps at dcc 8. The trim's new devices moved every seed's draw.
- Cause: not separated. The lane carries PRBS7 on noisy supplies and the duty path 1010 on quiet
  ones. At tt without mismatch the two agree in size (1.15 ps in the lane, -1.00 ps in the
  table at dcc 9).
- Fix: none yet. With the one-tree logic, the 12 ns lane and the bias loop's zero merged
  (`signoff sim signoff/tickcleantx.toml mismatch --corner ss_cold` at 0732628) the whole lane
  at mm_s1 gave 2.43 ps, so the row stands on signoff/pending with its figures.

## lane: tail current at a quarter for several ns after the bias loop's zero (attempt 1)
- What failed: on the merged tree with bias attempt 5, `signoff sim signoff/tickcleantx.toml lane
  --corner ss_hot` gave 186.8 mVppd near-end swing and a 26 mV far-end eye. The tail current
  fell from 5.9 mA in the first ns to 1.3 mA at 4 ns and was back near 5.3 mA only at 11 ns. At
  ff_cold the closed eye made the bench divide by a zero eye width and stop.
- Cause: the lane starts with `uic`, every node at zero but vbn. The new 1 pF of the loop's
  zero then charged from iref's 100 uA through 2 kohm, so vbn sagged until the loop recovered.
- Fix: the lane's start sets the zero's capacitor to its level in the duty path's operating
  point too (benches/lane/paths.py lane_start), and a closed lane eye prints an unbounded
  model disagreement instead of stopping. The plain lane points at ss_hot, ss_cold and
  ff_cold then met every row, as did the sign-off run at 317356f (the doubled-wire point at
  ss_hot still stops in its alignment run, pi_start_wires_doubled).

## training: mission time lost when the watch and the poll see it in one step (attempt 1)
- What failed: the mismatch bench at ss_hot, seed mm_s1, stopped in the training with a
  TypeError: the poll read status 0x07 while the watch had not yet stored the mission time.
- Cause: with the one-tree logic, status changes on a ck0 rise that can fall on the poll's own
  time step, and cocotb may run the poll's ReadOnly before the watch's.
- Fix: the poll takes its own time when the watch has none, which is then the same step.

## flow: dead-output limits on the worst setup path (attempt 8)
- What failed: `python3 flow/flow.py` at c349e6f (RTL with the code walk and the dead-output
  flag) met every check but left 13.9 ps of setup slack at the slow corner, against 25.8 ps
  before the change. Hold 20.8 and 5.2 ps, 0 violations, 4793 cells.
- Cause: dcc_cal formed its new limits (ones_floor = 38 bytes_needed, three quarters of N) by
  adds from bytes_needed, which is itself k's clamp and shift. The clamp, the shift and an
  18-bit carry chain shared one ck0 period (ones_floor, 15.0 ps in a timing run on the
  routed layout). The code walk was not among the worst paths.
- Fix: attempt 9 (N/4 registered first).

## flow: dead-output limits on the worst setup path (attempt 9)
- What failed: the same bench at fc4fdf4, with N/4 registered and the other limits added from
  it, left 20.6 ps of setup slack at the slow corner. Hold 34.4 and 3.4 ps, 0 violations.
- Cause: ones_floor's 18-bit add from the registered quarter was still the worst path
  (21.8 ps in a timing run on the routed layout).
- Fix: each limit is a constant times 2^(k-3), like N itself, so dcc_cal now shifts constants
  and adds nothing (3576557). The same bench gave 25.7 ps (slow) and 116.7 ps (fast) of setup
  slack, 18.5 and 3.6 ps of hold, 0 violations, 4752 cells, 622 um2, in 579 s of wall time and
  1159 CPU s. The worst setup path is dcc_cal's state (29.3 ps in the timing run).

## code walk: a MAN_PI write reaches the interpolator in one step (attempt 1)
- What failed: code_walk_bus_step at tt and ss_hot. `python3 benches/code_walk/code_walk.py
  --corner C` (bench of a2ff7ac on the RTL of 63d134c, 9 ns simulated, 411 CPU s at tt and
  345 at ss_hot) saw pi_code go from 66 to 62 in one change, at 6.70 ns (tt) and 6.75 ns
  (ss_hot). The cell lost no ck0 or ck90 rise, and ck0's shortest period was 487.4 ps at both
  corners, with ck0 14.5 ps earlier after the step. By hand, a write from 64 to 51 at tt gave a
  451.5 ps ck0 period and no lost rise, and a write from 64 to 52 at ss_hot with every wire load
  doubled (`--at wire_scale=2`) lost one ck0 rise (a 956.8 ps period).
- Cause: pi_code copies the alignment loop's code, which follows MAN_PI in one step while the
  loop is open (design review R24).
- Fix: the code bus's slew (5b300d8), one code at most every four ck0 cycles. At e6dca5d the
  bench saw 66, 65, 64, 63 and 62 on the bus, each held 2.0 ns, with no lost ck0 or ck90 rise.
  ck0's shortest period was 494.2 ps at tt (script by hand, 16 ns, 671.6 CPU s) and 493.4 ps at
  ss_hot (`signoff sim signoff/tickcleantx.toml code_walk --corner ss_hot`, 16 ns, 572 CPU s),
  and every code walk row was met at both corners.

## alignment run: the contract check read the power-up as a code step (attempt 4)
- What was built: the run in two transients from the same start, so that no code step breaks
  the interpolator's contract (R24). The first holds code 64 and reads the estimate on the
  second ck0 cycle, then the supply sensitivity. The second powers up two codes below the
  estimate and steps up one code every two 2 GHz cycles from the first ck0 rise after 1 ns. The
  run before it (model bench at tt at 63d134c, `python3 benches/lane/lane.py --bench model
  --corner tt`) jumped from 64 to 49 across the seam at code 64, and code 49's first judged cycle
  had one replica rise (1.390 to 1.892 ns), so the code was held again.
- What failed: the first version of the run's own contract check (the same bench by hand, on
  the working tree before commit 859c992) gave three breaks, all at 0.004 ns, "0 to 47". The
  table itself was right (codes 47 to 51, turn 48.5, training started at 49 and trained 49).
- Cause: the check read the code pins from time zero. The transient starts with every node at
  zero (uic), and the pins' 1 kΩ and 5 fF charge to the first code within picoseconds, which
  read as a change of 47 codes before any ck0 rise.
- Fix: the check reads the pins from the end of the supply's ramp (0.1 ns), where the power-up
  has set the first code, and compares the codes seen on the pins with the codes that the run
  set. `signoff sim signoff/tickcleantx.toml model --corner tt` at 9380e43 then gave four code
  changes and no break.

## duty path: mux4's output resistance from an operating point (attempt 1)
- What failed: the first version of the duty path's mux4 source run (tt, by hand) found the
  first operating point by source stepping, but none with 10 µA drawn from each output, and
  the transient's own operating point after it failed too ("Timestep too small", node i_p).
- Cause: not separated. mux4's cross-coupled output pair and the latch behind it give gmin and
  source stepping trouble, as in the other decks of these cells.
- Fix: a dc sweep of each test current from 0, so that its second point starts from the first,
  and a transient from a supply ramp (uic). At tt the outputs then measured 1.32 kΩ low, 1.77 kΩ
  high and 16.0 ps 10–90 % (model bench at 9380e43).

## alignment run: one code below the turn with every wire doubled (attempt 5)
- What failed: with the table two codes below the estimate (commit 9380e43), the model bench at
  ss_hot with every wire doubled (`signoff sim signoff/tickcleantx.toml model --corner ss_hot
  --at wire_scale=2`) held codes 50 to 54 with the turn at 50.5, and the lane bench's doubled
  point at ss_cold held 57 to 61 with the turn at 57.5. Each table had one code below its turn,
  so a training that ended on the turn's lower side would have had no table entry for the code
  below it, and the lane's check of the bbpd at the trained code − 1 would have failed. Both
  trainings ended above the turn (51 and 58).
- Cause: the estimate lay above the turn at four of the five points run: 48.7 against 48.5 at
  tt, 71.1 against 70.5 at ss_cold, 51.9 against 50.5 and 59.0 against 57.5 with doubled wires
  at ss_hot and ss_cold, and 72.4 against 72.5 at tt with doubled wires. The estimate puts the
  turn where the replica meets ck8, and the bbpd turns with the replica a few ps ahead of it.
- Fix: the table starts three codes below the estimate (commit 10a37ea). The same two points
  then held 49 to 53 (turn 50.0, trained 50) and 56 to 60 (turn 57.5, trained 58), each with
  two codes below the turn and no code change outside the contract.

## alignment run: table and training on different ck8 nulls at tt under mismatch (attempt 3, continued)
- Fix: the training starts from the alignment table's turn, rounded, in the lane, model and
  mismatch benches (R28, commit 378ecd4), so it starts and dithers inside the table whichever
  null the estimate takes.
- Run: `signoff sim signoff/tickcleantx.toml mismatch --corner tt` at 10a37ea (821 CPU s).
  Seed mm_s1 turned at 48.5 and trained 49, seed mm_s2 turned at 80.0 and trained 80, so
  mismatch_trained_code_distance met at tt with 0.5 codes (32.5 at 0732628). The worst bbpd
  offset at tt was 0.43 ps. ss_hot and ss_cold were not run on this fix, and the row stays on
  signoff/pending with its ss_hot figure.

## pi bench: lost time step at tt and ff_cold (attempt 5)
- What failed: the same stops as in attempt 4. The bench at 63d134c, on the first 75 ns of its
  sweep (`python3 benches/pi/pi_bench.py --codes 48 --seams ''`, whose steps equal the whole
  sweep's up to there), stopped with "Timestep too small ... trouble with node i_p" at 28.5278
  ns at tt, 18.9991 ns at ss_cold_high and 16.9776 ns at ff_slow_rc, the instants of the whole
  sweep at e94d396.
- Cause: pi_slice's dummy tap output tapb, the inverter on qb that matches tap's load on q,
  drives nothing and has no wire load. The kit's model gives the two one-fin drains no junction
  or fringe capacitance (cjs, cjd, cfs and cfd are zero), so the net holds about 0.02 fF of gate
  overlap and swings rail to rail in about 1.5 ps when qb rises. With every node saved, each
  of the three stops came in the first 2 ps step after that swing, 13 to 18 ps before a ck180
  rise, and no smaller step converged there. ngspice names i_p because it is the deck's first
  free node and, near 0 V, has the tightest tolerance (10 uV). Runs at 0.665 V (ss_hot,
  ss_cold, ss_fast_rc, ff_hot_low) have not shown it.
- Evidence, on the same 75 ns at 63d134c with a copy of the cell:
  - 0.15 fF on tapb (the load that every net of a leaf carries): ran through at tt, ff_cold,
    ss_cold_high and ff_slow_rc.
  - The same 0.15 fF added on tap instead, the loaded net on the q side: tt stopped at the same
    28.5278 ns, and ss_cold_high at 7.9774 ns, again in the step after tapb's swing.
  - vntol 1e-4 in place of 1e-5: tt stopped at 26.5278 ns and ss_cold_high at 4.4701 ns.
  - A 1 ps step limit ran through the same point in attempt 3, at twice the CPU time.
  - The whole four-part bench on the copy with tapb loaded (bench at 6bce218 for tt and at
    71fb5f5 for ff_cold, which measure alike, three parts at a time) ran through at tt and
    ff_cold: largest step 4.82 and 4.65 ps, no reversal, ck0 running again one cycle after
    the jump, 2345 and 2858 CPU s. Each counted one extra edge from a part's power-up (code 73), whose first cycle of 424 ps (tt)
    and 393 ps (ff_cold) the bench then took as running. From 317fcf3 a running period must lie
    within 30 ps of 500 ps, and the same waveforms then count no lost or extra edge.
- Fix: in the cell, tapb's wire load (`Cw_tapb tapb vss {0.15f*cap_scale*wire_scale}` in
  pi_slice) and the same on tqd, the dummy on slice Q's tap in pi. The cell with the tri-state
  coarse units took both (merged at c18f44a), and on it the whole bench ran through at the four
  corners and at ss_cold_high and ff_slow_rc (doc/datasheet.md, doc/crossed_corners.md).

## pi bench: CPU cost over its budget (attempt 2)
- What failed: the bench cost 1823 and 2027 CPU s at ss_hot and ss_cold in the sign-off run at
  5271600 as one ngspice run a corner, so its wall time equalled its CPU time and it was the
  longest single run of CI.
- Change: the bench cuts its schedule (128 codes held three cycles, the seams five, the dynamic
  section and the jump) into four parts of about 110 cycles. They run side by side as four
  ngspice processes of one thread each, and each powers up at the code on which the part
  before it ends, so every step is taken within one part.
- Result at ss_hot at 2e658eb, four parts two at a time against one run of the whole schedule
  (`--parts 1`) on the same machine: every judged figure within 0.004 ps of the one run's, but
  the drift, 0.100 against 0.084 ps a cycle, which now comes from part 2's power-up at code 37
  (its start ends at 1.42 ns against 0.78 ns at code 0). CPU 1919 against 1926 s (464 to 496 s a
  part), wall time 1025 s against 1971 s. The three more power-ups add 17.5 simulated ns, which
  the machine's changing load hid here (7.8 and 8.4 CPU s a simulated ns).
- Still open: the CPU time a corner is about that of one run, over the bench's own 1200 CPU s,
  because the rows fix three held cycles a code. The wall time with all four parts at once in
  a sign-off run has not been measured, since runs here were kept to three ngspice processes.

## pi: tri-state coarse units lose a ck0 rise at the wrap's down step (attempt 22)
- What changed: each coarse unit became a pair of tri-state inverters (design review R26). Every
  unit kept its pull-down halves and gained, on each bank, a one-fin pull-up stack from m
  through a device gated by rg, the unit's enable (u or ub) and the bank input (cx or cy), so
  that a pull-up conducts only while both banks are low. That is 80 devices a node (320 in the
  cell).
- What failed: the pi bench's whole sweep at 334ac6e (`signoff sim signoff/tickcleantx.toml pi
  --corner ss_hot,ss_cold -j 2`). ss_cold met every row (largest step 4.31 ps, no reversal, no
  lost edge). At ss_hot the static rows held (largest step 5.14 ps, no reversal), but the
  dynamic run lost the ck0 rise that first shows the step from 0 down to 127, in both passes (8
  lost or extra edges, pi_dynamic_edges).
- Cause, from a tune deck of the same step (`benches/pi/pi_bench.py --corner ss_hot --codes 4
  --seams 0` with node m's nets saved): the step flips bank Y's polarity about 40 ps after the
  capture rise, just before the quadrature's edge, so y dips for about 25 ps while x is low.
  With 16 more gates on rg and ck0 about 6 ps later than on the listed cell (phases of codes 1
  to 15 moved 6.08 ps alike), the dip reached only 0.24 V (0.13 V on the listed cell) and rg
  only 0.54 V (0.43 V). The completion latch, reset through rg, then got kq to 0.18 V and did
  not set, and m stayed near 0.07 V through the next window without a crossing. The listed cell
  sets the latch on this step with little to spare.
- Tries on the same deck that still lost the rise: set devices of 4 fins (kq 0.35 V); unit-gate
  drivers of 8 and 4 fins (ck0 about 4 ps earlier than attempt 22's, dip 0.18 V, kq 0.24 V); the
  pull-up halves joined to m through one shared 4-fin device on rg (ck0 within about 1.5 ps of
  the listed cell, dip 0.20 V, kq 0.20 V).
- Fix (attempt 23): the shared device, and the latch reset from the bank nets (an NMOS on xs and
  one on ys in parallel) in place of rg, with the set devices at 4 fins. On the same deck kq
  reached 0.57 V 20 ps after y fell through half the supply (0.45 V with the reset alone and
  2-fin set devices, which also set) and no rise was lost. The whole sweep at 18d3de8 (`signoff
  sim signoff/tickcleantx.toml pi --corner ss_hot,ss_cold -j 2`) met every interpolator row at
  both corners: largest step 5.11 and 4.33 ps, no reversal, no lost edge, drift 0.072 and 0.145
  ps a cycle, second cycle 0.051 and 0.098 ps, spacing 0.33 and 0.26 ps. The largest step is the
  seam step from code 31 (and 95) at ss_hot, against 4.76 ps from code 95 for the listed cell in
  the sign-off run at 5271600.
- Cost, each against the cell before the units with both run at once: the 16-code tune deck at
  ss_hot (`--codes 16 --seams ''`) took 9.9 against 7.6 CPU s a simulated ns on attempt 22 and
  9.5 against 7.8 on attempt 23; the lane bench at tt at 18d3de8 took 1194 against 950 CPU s
  (alignment run 340 against 252, tx_lane 816 against 653). The phases of codes 1 to 15 at
  ss_hot lie 6.2 to 6.3 ps later on attempt 23 and their steps are unchanged (largest 4.20
  against 4.36 ps).
- Contract: a jump from 127 to 49 and back at 16 instants spread over the cycle lost no ck0 rise
  (a tune script under build/, not kept, on the pi bench's deck at ss_hot and ss_cold, 18d3de8).
  Each jump showed as one period of 693 or 804 ps and the next period lay within 1.5 ps of 500
  ps.

## training: the other ck8 null at tt with the tri-state coarse units (attempt 1)
- What failed: the lane bench at tt at 18d3de8 (`python3 benches/lane/lane.py --bench lane
  --corner tt`) carried PRBS7 with 0 errors over 129 bits, but the training ended at pi_code 80
  while the alignment table turned at 47.5 (trained_code_distance 32.5), so the bbpd straddle at
  codes 79 and 81 was not judged and the bench ended with that message.
- Cause: the units' added load moved code 64's replica phase from -57.4 to -62.3 ps, within 0.2
  ps of half a ck8 period. The training still starts from code 64, the alignment run's first
  code, and walked to the null above. This is design review R28's case without mismatch.
- Fix: R28's, in the alignment run and the training (two power-ups, and the training starts
  from the table's turn), not in the cell. On the tree at 8ce8c76, which has them, with this
  cell (18d3de8 with the tapb load) copied in, the lane bench at tt read code 64 at +60.3 ps,
  took its table over codes 76 to 81 (turn 79.5), trained 80 and met the rows: distance 0.5,
  early at 79 and late at 81, 0 errors over 129 bits, 1143 CPU s. trained_code_near_turn and
  the two bbpd rows stand on signoff/pending until the two changes meet.

## bbpd: a tied code at the table's turn at ss_hot, trained one code above it (attempt 1, open)
- What failed: in the sign-off run of `.ci/run` at ae25ed0 on a fresh clone, row
  bbpd_early_below_code read 0.5 decisions at ss_hot (the bbpd said early at the trained code
  - 1 in half of its judged decisions, against at least 1); tt, ss_cold and ff_cold read 1, and
  bbpd_late_above_code read 0 at every corner.
- Run: the model bench at ss_hot at a56600f (`signoff sim signoff/tickcleantx.toml model
  --corner ss_hot`, 380 CPU s) gave the same. Codes 60 to 64 read early 1, 1, 0.5, 0, 0 at
  replica phases +11.55, +8.69, +1.14, +1.33 and -4.54 ps, the turn fell on the tied code 62,
  and the training ended at 63, so code - 1 is the tie.
- Cause: the replica's two rises in code 62's judged cycle lie 5.85 ps apart (rise split, 1.7 ps
  or less at the other codes), and the bbpd in the lane turns at a replica lead between 1.5 and
  4.1 ps, so one rise read early and the other late. The step from 61 to 62 is a coarse step,
  and each code is judged on the first cycle after its capture rise, which at ss_hot still
  carries the interpolator's first-cycle error (5.07 ps, and 5.11 ps of ck0-to-ck180 spacing, in
  the pi bench, R17). Code 62's ck0-launched rise lay about 4 ps behind its settled place, so
  its mean phase stood below code 63's. The stand-ins take their phases from the table, so
  code 63 answered early and code 62 late, and the loop settled one code above the tie.
- Tried: each code held three ck0 cycles and judged on the third, by a change to the alignment
  run on a copy of the tree at a56600f that was not kept (`python3 benches/lane/lane.py --bench
  model --corner ss_hot`). The phases became monotonic (+11.55, +7.43, +3.46, +0.21, -3.49 ps),
  the turn stayed on the tie at 62 and the training ended there, so code 61 read 1 and code 63
  read 0. Code 62 still split by 4.46 ps, ck0's period still moved 1.2 ps in the third cycle
  after the step, and the alignment run took 10.1 ns and 414 CPU s (8.1 ns and 330 CPU s). A
  training that ends one code off a tied turn fails one of the two rows, so this alone is no
  fix. The bbpd redrawn in one-fin lines (offset spread note below) gave the same table.
- Fix: open. The table has to be judged on a settled cycle (R17), which is a change to the
  alignment run, and the replica's split of 4.5 to 5.9 ps at the turn's code has to be traced
  to the interpolator's settling in the lane or to mux4 R. Neither is a bbpd change, and the
  row stands on signoff/pending.

## mismatch: operating point of seed mm_s1 at ss_cold
- What failed: in the same run, the mismatch bench at ss_cold stopped on seed mm_s1: ngspice's
  operating point of the mux deck ended in "timestep too small" at node i_p, the
  interpolator's input, so the whole lane under mismatch (mismatch_far_eye_height,
  mismatch_far_eye_width, mismatch_errors) gave no figure. Seed mm_s2 ran (bbpd offset +1.96
  ps, trained code 0.5 from the turn, 373 CPU s).
- Cause and fix: in the note below (attempt 1), a start-up problem of the solver, mended by a
  held transient in place of the DC sweeps.

## mismatch: operating point of seed mm_s1 at ss_cold (attempt 1)
- What failed: the note above. Run again alone by hand on the tree of h-mm at a56600f (the mux
  deck of seed mm_s1 at ss_cold, shared draws), the deck stopped the same way. Its first DC
  sweep (test current into q) reached its points only through ngspice's transient stepping,
  after gmin and source stepping failed. The second sweep (current out of qb) starts its own
  operating point, and there gmin, source and transient stepping all failed, on "trouble with
  node i_p". The transient of the same deck, from a supply ramp, ran to its end.
- Cause: a start-up problem of the solver, not of the circuit. The mux deck holds mux4, a
  tracking latch and a cmlmux input pair, and no interpolator: its i_p is the bench clock on
  mux4's ck0 pin. With the clocks at their start, the weak cross-coupled pair on q and qb and the
  tri-state bus give an operating point that Newton reaches only from a good start, and each DC
  sweep solves it afresh.
- Fix: the output resistance comes from a transient with the clocks held at their start, the
  supplies ramped from zero and the test currents stepped in turn (benches/lane/paths.py
  mux_deck). With per-instance draws (R29) the mux deck of mm_s1 at ss_cold ran (q 1459 Ω,
  qb 2008 Ω, `signoff sim ... mismatch --corner ss_cold` at 1f3cca7). Without mismatch the held
  run gives q's resistance within 0.2 Ω of the DC sweeps and qb's 1.2 to 1.6 % higher (tt and
  ss_cold). In the same run the whole lane at mm_s1 gave a far eye of 189.0 mV and 0.832 UI
  with 0 errors in 129 bits, so mismatch_far_eye_height, mismatch_far_eye_width and
  mismatch_errors left the pending list.

## mismatch: whole lane's even-to-odd against the duty table (attempt 2)
- What failed: at seed mm_s1 and ss_cold the whole lane's even-to-odd difference lay 1.76 ps
  from the duty table's at the trained dcc before per-instance draws (−2.43 against −0.67 ps at
  dcc 9, mismatch bench by hand at 0732628, attempt 1), and 1.46 ps from it with them (−0.48
  against +0.97 ps at dcc 8, `signoff sim ... mismatch --corner ss_cold` at 1f3cca7).
- Cause: the duty table takes one polarity for each kind of UI. Its 1010 holds E = 1 and
  O = 0, so every even UI starts with a rising pad crossing and every odd UI with a falling one,
  and the table carries twice the skew between the two polarities. The lane's PRBS7 mixes both
  polarities, in unequal numbers over 129 bits (27 even crossings, 9 rising, and 37 odd, 23
  rising). In that lane's waveform the odd UI's falling crossings come 1.12 ps after its rising
  ones and the even UI's 0.06 ps after. The lane's even rising and odd falling crossings alone
  give +0.98 ps, the table's figure within 0.01 ps; both polarities weighted equally give
  −0.19 ps. ck_p's own low-minus-high time agrees between the two runs (−0.11 ps in the lane,
  +0.04 ps in the duty run at dcc 8), and the unselected input's transition at a crossing moves
  it by 0.11 ps at most. The run length before a crossing moves it by up to 1.3 ps, and the
  bootstrap spread of the lane's figure is 0.36 ps. The waveform of the lane before
  per-instance draws was not kept, so the −2.43 ps was not split the same way.
- Fix: none in this change; mismatch_even_odd (≤ 2 ps on the table and the lane) met at every
  corner run. Taking the duty table on both polarities (1010 and 0101, as the calibration
  counts both), or the lane's figure with both polarities weighted equally, would compare like
  with like for R27's table gap; that is a change of the duty run and the lane's measure.

## bbpd: offset at the alignment table's turn under per-instance draws (attempt 2)
- What failed: mismatch_bbpd_offset with per-instance draws (R29), `signoff sim ... mismatch
  --corner C` at 1f3cca7 on today's bbpd: 4.37 ps at tt (mm_s1), 5.93 ps at ss_hot (mm_s2) and
  3.67 ps at ss_cold (mm_s2) against 3 ps; the other seed read 1.88, 3.09 and 3.51 ps.
- Cause: the bbpd's own threshold. Each table code is judged on the replica's two rises of a
  2 GHz cycle, and the table prints their mean phase and their split. Reading each rise against
  its decision bounds the replica lead at which the bbpd turns: 2.0 to 4.5 ps (mm_s1) and 0.7
  to 3.1 ps (mm_s2) at tt, 0.6 to 6.6 and 2.2 to 6.8 ps at ss_hot, 2.2 to 4.8 and 3.0 to 4.4 ps
  at ss_cold. Every seed and corner turns with the replica ahead of ck_p's rise, and at mm_s2 at
  ss_cold the interval starts at 2.96 ps. The draws now also separate the two rises, by 0.4
  to 12.2 ps (ck0 against ck180 and mux R's windows), so a tied code's mean phase can lie half
  a split away from the threshold.
- Fix: none in the bench. The bbpd's sensing devices are being split into parallel lines in
  another change, not on this tree; the row stays on signoff/pending with these figures.

## driver bench: a saved vector the cmlmux no longer has
- What failed: `python3 benches/driver/driver_bench.py --corner tt` at a56600f stopped with
  "no such vector xm.ga". The deck saved v(xm.ga) and v(xm.gb) for its plot, nodes the cmlmux
  lost when its gate drive was split into ga_p, ga_n, gb_p and gb_n.
- Fix: the deck saves and plots v(xm.ga_p) and v(xm.gb_p). At tt it then gave 0 far-end errors
  over 129 bits, a far eye 0.836 UI wide, near swing 438.3 mVppd and a 13.38 ps pad edge (20 CPU s
  in ngspice, at 3f4a060).

## bbpd: offset spread of its own devices under mismatch (attempt 3)
- What failed: row mismatch_bbpd_offset, worst 3.37 ps at ss_hot and 3.25 ps at ss_cold against
  3 ps (the row on signoff/pending).
- Cause, for the bbpd's own share: the kit's mismatch gives every device line its own 10 mV
  whatever its fins. With one line's delvtrand set by hand at ss_hot (the bbpd bench's sweeps
  at a 0.05 ps step), 10 mV moved the flip by about 0.35 ps on the 8-fin tail, whose threshold
  sets the aperture, 0.10 ps on an input device, 0.09 ps on a latch pmos, 0.05 ps on a latch
  nmos, and 0.03 ps or less on any clock-path inverter, reset device or output buffer. That is
  about 0.4 ps rms, far below the row's figure, which the alignment table sets (two decisions
  a code, codes 2.6 to 7.4 ps apart, and the tied code of attempt 1 at ss_hot above).
- Fix: the tail, the input pair and the latch drawn as one-fin lines with the same fins (8, 2
  and 2 a device), commit 43ed1d6. The clock-path inverters stay one line a device.
- Runs: the bbpd bench by hand (`python3 benches/bbpd/bbpd_tb.py --corner C --seed N --span
  4`, step 0.25 ps), before on the tree at a56600f and after on 43ed1d6. The offset's standard
  deviation went from 0.476 to 0.328 ps at ss_hot (seeds 1 to 32, largest 1.125 to 0.875 ps) and
  from 0.356 to 0.301 ps at ss_cold (seeds 1 to 16), about 0.1 ps more than the sensitivities
  predict, and every seed passed. The nominal figures did not move: offset -0.250 and -0.125 ps,
  hysteresis 0.250 and 0.000 ps, ckr_to_early_max 111.51 and 123.96 ps, power 11.38 and 9.51 uW
  at ss_hot and ss_cold, before and after, and 0.625 and 1.125 ps, 0.000 ps, 95.80 and 84.95 ps
  and 12.50 and 14.50 uW at tt and ff_cold. The model bench at ss_hot on 43ed1d6 gave the
  table of a56600f to 0.002 ps.
- Still open: in the lane at ss_hot the bbpd turns at a replica lead between 1.5 and 4.1 ps,
  against 0.25 ps in its bench. In the model bench's alignment run at 43ed1d6 tx_lane's clean
  pair (ck_p, ck_n) has 7.4 to 8.0 ps edges (10-90 %) and crosses at 0.307 V, and the replica
  rises in 36.5 ps, while the bench drives 20 ps edges. With 8 ps edges on the bench's pair the bbpd
  turned at a lead of 1.75 ps (1.625 ps with ckr at 36 ps as well). ckr's edge alone moved it
  by 0.125 ps, and 32 ps edges on both gave a lag of 0.875 ps. The aperture compensation was
  sized on 20 ps edges, so the clean pair's faster edges in the lane give most of its offset.
  With those edges in the bench, stage 1 of the clock path at 4 and 3 fins in place of 6 turned
  at leads of 1.0 and 0.375 ps. It was not kept, because the lane's edges at the other corners
  and the table's turn have not been run with it. The mismatch bench was not run on this change,
  and the row stays on signoff/pending.

## pi bench: CPU cost over its budget (attempt 3)
- What failed: the bench cost 2474, 2648, 3062 and 3341 CPU s at tt, ss_hot, ss_cold and
  ff_cold with the tri-state coarse units, against its own 1200 CPU s a corner.
- Levers measured on 4 ns copies of the bench's own deck at ss_hot with code 0 held (2243 time
  points, 7661 iterations). CPU seconds moved by up to a quarter between equal runs here (load
  average 5 to 10), so time points and iterations are compared:
  - The quadrature from B-sources of the same waveform, which set no breakpoints: 2084 points
    and 7333 iterations, ck0 and ck180 within 0.03 ps.
  - reltol 2e-3: 7329 iterations, phases 0.01 ps later. reltol 5e-3 took 7125 and was not
    tried further. The B-sources, the stand-in below, reltol 2e-3 and vntol 0.1 mV together:
    2019 points and 6754 iterations, within 0.03 ps.
  - The mux4 loads without their splitter (24 of 36 devices), since with every data pin low the
    bus stays high: the same counts, phases 0.013 ps earlier. No load at all cost 0.97 of the CPU
    time in two runs side by side and moved ck0 by 7.7 ps, so the loads were never the cost.
  - A 3 ps step limit with gear integration (`--codes 4 --seams ''`): code 3 read 0.6 ps later.
  - The start is set by the drift row's window (four cycles from 1 ns), so it was left. Parts 1
    to 3 ran three cycles past their last judged rise, with no code step in them, read only by
    the edge count. They now end half a period after that rise (4.5 ns less a sweep).
- Whole bench at ss_hot (`signoff sim signoff/tickcleantx.toml pi --corner ss_hot`, two parts
  at a time) against the unchanged bench of ede7770 run the same way: 490137 iterations and 2243
  CPU s, largest step 5.112 ps, drift 0.103 ps, first-cycle error 5.073 ps, one jump cycle.
  - All four levers: 1943 CPU s and every row met, but the largest step moved 0.135 ps, the
    largest coarse step 0.142 ps and single held phases up to 0.23 ps, so this set was dropped.
  - Stand-in and shorter tail: 481276 iterations (0.98), every figure within 0.035 ps.
  - Stand-in, shorter tail, reltol 2e-3 and vntol 0.1 mV (kept): 452316 iterations (0.923) and
    1866 CPU s on a lighter load. Largest step 5.052 ps (-0.060), no reversal, no lost edge, one
    jump cycle, drift 0.099 ps (-0.004), first-cycle error 5.131 ps (+0.058), the dynamic
    period deviation -0.091 ps, every other printed figure within 0.1 ps (two of them moved in
    their last printed digit, 0.1 ps). Held phases moved 0.06 ps earlier on average, at most
    0.15 ps (code 110).
- The kept bench at tt (four parts at once, load average about 7), where vntol 0.1 mV had not
  cured attempt 5's lost time step before tapb was loaded: it ran through, 2109 CPU s and 477455
  iterations, largest step 4.895 ps, no reversal, no lost edge, one jump cycle. No unchanged run
  at tt was made to compare with, and ss_cold and ff_cold were not run.
- Cause: as in attempt 1, the slice's 821 devices are evaluated about 3.4 times at each of
  about 550 time points a simulated ns, and the rows fix about 244 simulated ns. The kept
  levers scale the last sign-off figures to about 2280 to 3080 CPU s a corner.
- Still open: the budget needs less than half the device evaluations. Every interpolator row is
  judged at ss_hot and ss_cold only, while the bench runs at all four corners.

## bias: 3-sigma-low tail current (attempt 6, two-high stacks)
- What failed: the tail bench at ff_cold gave a 3-sigma-low tail current of 7.116 mA against
  7.36 mA (sample sigma 0.302 mA over the ten named seeds, tail bench at 8f0e80d), and the crossed
  cases ss_cold_high and ff_slow_rc gave 7.359 and 7.192 mA (doc/crossed_corners.md).
- Cause: at ff_cold vbn is lowest (0.398 V) and the tail's gm per mA highest, so the replica's
  eight one-fin tails (10 mV/sqrt(8) on vbn) and the tail's 16 lines moved the current most.
  More tail fins at the same current, so more one-fin replica lines at 100 uA, made it worse,
  because the gm per mA rose faster than the lines averaged. Operating-point estimates at
  ff_cold with pair a selected, 16 to 20 seeds, by a scratch script that is not kept: 2.95 %
  sigma as listed, 2.25 % with the tail in 64 lines, 3.6 % with twice the tail fins and 16
  replica tails, 4.7 % with four times the fins and 32.
- Fix: the tail and the replica's tails are two-high stacks of one gate, each device its own
  line. The cmlmux has 64 stacks of 20 over 20 fins, the replica 16 stacks of one over one fin,
  so the replica keeps its 1/80 and 100 uA while it averages 32 devices. A stack needs more
  overdrive for the same current, so its gm per mA is lower, and each device carries about
  half of a stack's error. The estimate at ff_cold fell to 1.79 % (bias lines alone 1.75 %,
  the tail's lines alone 0.94 %).
- Runs: `signoff sim signoff/tickcleantx.toml tail --corner C` at bb6b53f, ten named seeds.
  Every corner now meets the row, and the nominal current and the swing rows stay met.

| corner | nominal, mA | 3σ low, mA | swing nominal / 3σ low, mVppd | edge, ps | bias_mw | CPU s |
|---|---|---|---|---|---|---|
| tt | 8.132 | 7.781 | 406.9 / 388.8 | 11.52 | 0.524 | 347 |
| ss_hot | 8.104 | 7.869 | 372.2 / 363.7 | 17.93 | 0.448 | 335 |
| ss_cold | 8.103 | 7.839 | 433.6 / 420.1 | 14.36 | 0.382 | 353 |
| ff_cold | 8.052 | 7.534 | 370.1 / 346.1 | 7.36 | 0.723 | 343 |

- Crossed cases (`python3 benches/crossed/crossed.py --case C --bench tail`, same tree): 3σ low
  7.803, 7.798, 7.898 and 7.641 mA and swing 3σ low 358.1, 416.9, 364.5 and 408.6 mVppd at
  ff_hot_low, ss_cold_high, ss_fast_rc and ff_slow_rc, bias 0.44 to 0.60 mW; all pass.
- Bias loop (`python3 benches/tail/cvbn_sweep.py --loop-only --caps 5p --corner C`, at c9d08c2):
  phase margin 74.4, 63.7, 68.6 and 79.1 degrees at tt, ss_hot, ss_cold and ff_cold (72.5,
  72.6, 66.5 and 78.7 before), crossover 39 to 526 MHz; vbn's ripple in the tail bench 0.15 to
  0.28 mVpp.
- Cost: the bias power is unchanged (0.38 to 0.72 mW), but the two cells grow from 66 to 202
  device lines (bias 20 to 44, cmlmux 46 to 158). The lane holds the cmlmux twice (the
  driver and the alignment path's dummy load), so it gains about 248 lines. The tail bench
  took 335 to 353 CPU s a corner on a loaded machine, against about 110 s before. The driver
  bench at ss_hot (bias, latches and cmlmux into the channel) took 43 CPU s in ngspice against
  20 s for the single-device tail, both run at once by hand on the tree at c9d08c2 with a copy
  of benches/driver/driver_bench.py whose plotted vectors xm.ga and xm.gb read xm.ga_p and
  xm.gb_p (the listed bench names nets that the static-tail cmlmux does not have). Its figures
  barely moved: near swing 402.1 against 401.0 mVppd, far eye 156.4 mV and 0.804 UI (156.2
  and 0.804), edge 20-80 % largest 20.61 against 20.55 ps, settled tail 8.089 against 8.071
  mA, vbn ripple 0.52 against 0.13 mVpp.
- The tail bench now measures the spare Vds across Nt01 itself, the upper device of the first
  stack, with its vdssat: -143.0 mV at ss_hot and -73.0 mV at ss_cold (the row stays open).
- Lane: `signoff sim signoff/tickcleantx.toml lane --corner ff_cold` at 29ef7e5 met every row
  at both points (plain and every wire doubled): 0 errors over 129 bits, near swing 397.6
  mVppd, far eye 177.9 mV and 0.856 UI, glitch 7.75 % of the swing (7.2 % before), retiming
  margins 52.8 ps or more. It took 1532 and 1529 CPU s on a loaded machine, against 1237 and
  1144 s in the sign-off run at ae25ed0. The other corners' lanes were not run.

## cmlmux: tail spare Vds at the slow corners (attempt 2)
- Changed: a tail of four times the fins at the same 8 mA (64 lines of 40 fins, 2560), with the
  bias replica scaled to match (32 one-fin tails at 100 uA), data devices as listed. Less
  current a fin lowers the tail's overdrive and so its vdssat.
- Runs: the tail bench (benches/tail/tail_bench.py at a56600f) by hand on the tree of h-tail
  at a56600f, with its cells replaced by bias and cmlmux so changed, at ss_hot and ss_cold.
- Figures: tail_spare_vds -6.4 mV at ss_hot (least Vds 0.121 V against a vdssat of 0.127 V) and
  +19.7 mV at ss_cold (0.117 V against 0.097 V), against 30 mV. vdssat fell from 0.25 to 0.13 V
  at ss_hot, while x stayed at 0.14 V, where the data devices' Vgs puts it.
- Why it fell short: vdssat fell by half, but x did not move, so about 30 mV was still missing
  at ss_hot. The lower current density also raised the tail's gm per mA: the 3-sigma-low tail
  current at ss_cold fell to 7.369 mA (sample sigma 0.263 mA; 7.756 mA on the tail it replaced), and
  an operating-point estimate at ff_cold gave a sigma of 4.7 %, which would break
  tail_current_3sigma. Not kept.

## cmlmux: tail spare Vds at the slow corners (attempt 3)
- Changed: attempt 2's tail (a single device of 2560 fins in 64 lines, replica 32 one-fin
  tails) with data devices of 1.5 times the fins (six lines a side a pair, 720 fins), so they
  need less Vgs and x rises; the replica's data devices scaled to match (nine one-fin lines).
- Runs: the tail bench by hand on the tree of h-tail at c9d08c2 (benches/tail/tail_bench.py
  there), with its cells replaced by bias and cmlmux so changed, at ss_hot, ss_cold and ff_cold.
- Figures: tail_spare_vds +61.0 mV at ss_hot (least Vds 0.185 V against a vdssat of 0.124 V)
  and +62.7 mV at ss_cold, which meets the 30 mV row. x rose by about 70 mV at both corners.
- Why it is not kept: the tail bench's pad edge at ss_hot grew to 20.32 ps (17.93 ps with the
  stacked tail) against the cmlmux's 20 ps edge budget, from the larger data devices' drain
  capacitance, and the low-density tail's mismatch cuts the 3-sigma-low tail current to 7.456
  mA at ss_cold and 7.172 mA at ff_cold (7.839 and 7.534 mA with the stacked tail). A design
  that meets both needs the stack's low gm per mA without its lost Vds, which none of the three
  attempts found.

## bbpd: clock-path stage for the lane's edges (attempt 4)
- What failed: mismatch_bbpd_offset (attempt 4) and bbpd_early_below_code (attempt 2), both on
  signoff/pending. In the lane the clean pair has faster edges than the bbpd bench's 20 ps, so
  the aperture compensation turns with the replica ahead of ck_p's rise.
- Tried: stage 1 of the clock path (Nd1pn, Nd1pp, Nd1nn, Nd1np) at 3 fins in place of 6, commit
  af2943f. With the bench's pair at 8 ps and ckr at 36.5 ps (10-90 %, the lane's edges at
  ss_hot), by hand on the tree of h-bbpd2 at 2bc978b with stage 1 set on a copy of the netlist
  (span 4 ps, step 0.25 ps), the flip lay 0.375, 1.625 and 2.375 ps early at tt, ss_hot and
  ss_cold and 0.625 ps late at ff_cold with 6 fins, and 0.625 ps late, 0.375 and 1.125 ps early
  and 1.375 ps late with 3 fins. Two fins gave 0.75 ps late at ss_hot with 0.25 ps of
  hysteresis. At ss_hot, 3 fins moved ckr_to_early_max from 121.65 to 126.39 ps and power from
  10.97 to 10.25 uW. The lane's own edges differ by corner: the model bench's alignment run at
  af2943f gave ck_p 7.8, 5.8, 6.0 and 5.1 ps and ckr 36.3, 24.7, 27.6 and 17.3 ps at ss_hot,
  tt, ss_cold and ff_cold, so the bench's 8 ps stood only for ss_hot.
- Model bench at af2943f (`signoff sim ... model --corner C`): at ss_hot codes 61 to 64 read
  early 1, 0.5, 1, 0 at replica phases +8.63, +1.08, +1.28 and -4.56 ps. Code 63 now reads early
  (it read late at +1.33 ps before), so the threshold moved towards zero, but code 62 still splits
  its rises by 5.86 ps. The turn stays at the first fall through one half, 62, the training
  ends at 64, and trained_code_near_turn reads 2 against at most 1 (1 today).
  bbpd_early_below_code reads 1 and bbpd_late_above_code 0 (394 CPU s). tt (pi_code 80, turn
  79.5, 463 CPU s), ss_cold (pi_code 69 on a tied turn at 69, +1.72 ps with a 3.30 ps split,
  495 CPU s) and ff_cold (pi_code 59, turn 58.5, 583 CPU s) met every model row.
- Mismatch bench at ss_hot at af2943f: mm_bbpd_offset_ps_worst 3.022 ps (mm_s1, turn 62 at
  +3.02 ps) and -0.84 ps at mm_s2, against 3.09 and 5.93 ps at 1f3cca7. The trained code
  distance read 1 and even - odd 0.558 ps (895 CPU s). tt and ss_cold were not run.
- Fix: not kept, because trained_code_near_turn fails at ss_hot, and blocks/bbpd.sp is back at
  6 fins. Both rows stay open. The tie at code 62 comes from the replica's split after the
  coarse step (attempt 1), and no bbpd threshold between -1.8 and +4.0 ps removes it.

## bbpd: the alignment table on a settled cycle (attempt 3)
- What failed: bbpd_early_below_code at ss_hot (0.5 decisions against at least 1 in the sign-off
  run of `.ci/run` at 9eafb7f), because the table's turn fell on the tied code 62 and the training
  ended at 63 (attempt 1 above).
- Tried: the alignment run's second power-up held each table code three ck0 cycles instead of two
  and judged its third cycle, following R17. In benches/lane/paths.py, after a code's judged
  cycle ends at ck0 rise b, the next judged cycle starts two ck0 rises after b instead of one
  (a constant CODE_HOLD_CYCLES = 3, with CODE_HOLD_CYCLES - 1 calls of `first_after("ck0_rise",
  ...)` from b). The next code is still altered 300 ps into the judged cycle, one code at a
  time, and T_TABLE_DECK went from 12.0 to 14.5 ns so that eight codes of three cycles fit.
- Runs: `signoff sim signoff/tickcleantx.toml model --corner C --out build/signoff/m_C` at 23972ae,
  four corners at once on a loaded machine. Every code step came 1.5 ns apart with no contract
  break and no code left unjudged, and every table was monotonic in phase.

| corner | table codes, early fraction | turn | pi_code | code - 1 / + 1 | align ns, CPU s | bench CPU s (9eafb7f) |
|---|---|---|---|---|---|---|
| tt | 76-81: 1 1 1 1 0 0 | 79.5 | 80 | 1 / 0 | 10.55, 632 | 708 (545) |
| ss_hot | 60-64: 1 1 0.5 0 0 | 62 | 62 | 1 / 0 | 10.10, 497 | 573 (471) |
| ss_cold | 66-71: 1 1 1 0.5 0 0 | 69 | 69 | 1 / 0 | 11.08, 649 | 726 (542) |
| ff_cold | 55-60: 1 1 1 1 0 0 | 58.5 | 59 | 1 / 0 | 10.90, 764 | 842 (630) |

- The trained code lay 0.5, 0, 0 and 0.5 codes from the turn, and lock_time (6.42, 6.52, 6.49,
  6.35 us), duty_trim_step, duty_trim_range, dead_output_flag and dead_output_no_mission were met
  at every corner. At ss_hot the phases read +11.55, +7.43, +3.46, +0.21 and -3.49 ps, and code 62
  still split its rises by 4.46 ps, so the tie stays and the training now ends on it. The
  alignment run simulated 10.1 to 11.1 ns against R24's 7.5 ns, and the bench cost 22 to 34 %
  more CPU. The lane bench, which judges the bbpd and trained-code rows, was not run.
- Fix: not kept in the product, because the change was not run in CI. The row stays on
  signoff/pending with these figures.
