# Candidate interpolator (not the listed cell)

`pi.sp` here is the interpolator with the 2 + 4 + 1 code split. It keeps the listed pi's ports and
is not included by any bench unless you ask for it. Its bench, `benches/pi/next/pi_bench.py`,
judges every code on its second cycle after a change, covers all 128 codes with the four phases
of codes 0..33, and steps every seam with the code bus at both ends of its window:

    python3 benches/pi/next/pi_bench.py --corner ss_cold --view blocks/next

Each slice has two mixing nodes, each driven by sixteen one-fin tri-state units from two banks
(thermometer weight from c4..c1, bank polarity from c6 c5). A unit's p side moves at the ck0
capture and its n side half a cycle later, so the mixing node is on its new waveform after one
cycle. The first stage is AC-coupled and self-biased (20 fF, 50 kohm), and a switch driven by a
clock-activity detector shorts its feedback resistor for about the first 1.3 ns. The fine step
is a 0.3 fF switched capacitor on the second stage.

It does not replace `blocks/pi.sp`. From a supply ramp at ss_hot all four phases ran at half rate
until 8.4 ns and ck90 then stopped for 16 ns, its start-up drifts after 2 ns at every corner
tried, and it has not completed the bench at any corner (see the pi notes in doc/failures.md,
attempts 10-13).
