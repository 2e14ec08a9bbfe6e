# Loop bench: comparison with the loop model

The loop bench compares its transistor run with the loop model (model/anktune_model.sv around the control logic) cycle by cycle, and prints the largest difference of phase error while the deck settles, as a share of the error it settles from (agree_error_pct).

## Method

- The model's ring is fitted inside the deck, with the loop run's own integration setting: the frequency at the preset's whole integral count and the unit come from the preset runs, and Kvco_p from two more runs of the deck in which a test current into vprop moves it 50 mV either side of its rest level. vcm in the model is vprop at rest in the deck.
- The pump, BBPD and divider figures come from the pump and divider benches' functions for the loop model (bench.pump.block_figures, bench.div.block_figures), run at the corner in a folder of their own. Noise is off.
- The model starts from the deck's preset codes and accumulator, so both start the same distance from their lock points.
- The deck's logic is preset by backdoor and tracks from the start, and lets the PFD go on the falling ref_clk edge after the first fdiv edge. The model's logic is preset through its registers and holds the PFD and the integral path for its pump wait (about nine cycles), while the ring runs open at the preset. A first model run finds the last edge before its loop closes (the first step that turns against the open drift), and a second run moves the reference lead so that the model reaches that edge with the deck's error at its second fdiv edge, the last before the deck's first pump pulse. The two runs are compared from those edges on.
- The window ends at the last cycle in which the deck's error is more than 10% of the error it starts from.
- The model does not take a negative detector offset. The measured PFD-pump balance is negative (fdiv must lead by about 10 ps for vprop to hold), so the bench adds the same delay to both detectors' offsets and to the lead and takes it off the model's errors, which leaves the loop unchanged.


## First runs

The first version compared both from the deck's first fdiv edge. At that edge the deck's PFD has not acted yet, and the deck's error rose from 51 to 57 ps in the next cycle while the model's fell, so the comparison began a cycle out of step. tt gave 21.7% and slow 18.6% (loop bench on the merged ring and logic, schematic). Both are now compared from the edge before their loops close.

## Results

Loop bench at commit 8993854 for tt and slow and at commit ae836a7 for fast (schematic deck against the model with the ring fitted in it, noise off):

| Corner | agree_error_pct | Kvco_p fitted in the deck (MHz/V) | Model open before closing (cycles) | Loop bench CPU (min) |
|---|---|---|---|---|
| tt | 9.3 | 454 | 9 | 23.3 |
| slow | 10.2 | 372 | 9 | 22.6 |
| fast | 8.8 | 549 | 9 | 22.5 |

The fast corner's first run at commit 8993854 stopped in the comparison, where a lock run of the pump figures held a time point that ngspice had written twice. The pump measurements now take such a point (commit ae836a7).

The comparison adds about 4 CPU minutes to the loop bench, most of it in the pump bench's lock runs. The largest differences fall late in the window, where the deck's error still moves by its bang-bang limit cycle at the fast gain and the noise-free model's by its own.

## The dither step taken for the loop closing

After the fine bank got its local drivers (commit 15c569b), the slow corner's comparison read 70.6% in CI. The deck was unchanged in its settling. The model's first run had started at accumulator 27.86, and its open ring stepped 6.6 ps a cycle at unit 28 and 5.0 ps at unit 27. The first three steps were all at unit 28, so the first low step of the sigma-delta's pattern (record 4) was taken for the loop closing, five cycles before the pump wait ended. The second run was then compared from an edge at which the model still ran open, and its error rose to 85 ps while the deck's fell.

The closing now has to turn below the largest open step less one integral unit's phase step in a reference cycle (N times the unit over f squared, 3.1 ps at slow), as well as below every open step before it. With the errors of the deck from the loop bench at slow (`signoff sim signoff/anktune.toml loop --corner slow` at commit 70832c3) and the model rerun on that run's parameters, the closing is found at record 9 and the comparison reads 11.7%. tests/test_loop_measure.py holds the case with the low step after the first three.

Since the sigma-delta runs on the ring over 4, the open ring's steps differ by one unit over one dither period, four ring periods (4 U / f^2, 0.57 ps at slow with a 5.13 MHz unit), and the closing takes that figure in place of the reference cycle's.
