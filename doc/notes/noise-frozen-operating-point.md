# Noise bench: operating points of the frozen bias points

Ring noise is taken by .noise with the ring's nodes held at the levels of one phase of its cycle. The first frozen decks held the ring nodes in the whole ring cell, with the bias cell, the idle charge pump, the output buffer and div2.

## Cause

- With div2 free, its dynamic nodes had no single DC solution, and every analysis went through gmin and source stepping: 20 s a deck at tt against 3 s with div2 held in reset.
- With div2 in reset, the phases at which two ring nodes sit low took about 40 s each, and phase 11/12 at tt (p2 at 0.701 V) had no operating point at all. There the stage between the two low nodes has both leg devices off, and its stack nodes float behind 10 GOhm. A shunt of 1 GOhm took most of the stepping away, but a node beyond a rail (p3 at 0.733 V) then failed at another phase.
- The bias cell and the pump add the most of it. Taken out one at a time, either one let the deck converge directly.

## Fix

- The ring's own frozen decks hold vstn and vprop at the levels of the running ring and leave the bias cell and the pump out. Their noise reaches the ring through vstn and vprop and is counted as tuning noise, so the ring's groups lose nothing. Each deck now takes about 5 s at tt.
- The tuning noise (vtune, vstn and the divider's gain) comes from four frozen phases of the whole cell, with div2 in reset and 1 GOhm on every node. A phase that still has no operating point is run again with the ring nodes held 20 mV inside the rails, and the bench prints which.

## Starting guess of the ring decks

The frozen ring deck at phase 8 of 12 at tt had no operating point with the codes that the vco bench chooses (4/7/41), although it passed with the band search's 4/7/40. At that phase p3 is held at 0.741 V, above the rail. Newton started vstn_quiet and vtune, which sit behind 20 kOhm and 10 MOhm and drive every footer and varactor, from 0 V. Dynamic and true gmin stepping then failed, and so did source stepping, in 78 s. With 4/7/40 the same deck reached its operating point only through source stepping.

The ring decks now give Newton a .nodeset of vstn_quiet at the held vstn and vtune at half of vprop, as the divider sets it. The deck then converges after one dynamic gmin stepping in about 3 s, and every phase of the model bench at tt passed. The levels held and the checks are unchanged.

## Ring node below ground at fast

In the base run of make wires at commit 62c500f the model bench at fast stopped at the frozen ring deck of phase 6 of 12 (codes 2/4/32 after the bias cell's split PTAT degeneration). The deck held p2 at -14.3 mV, and dynamic gmin, true gmin and source stepping all failed, with ngspice naming xring.vstn_quiet. The same deck run by hand from that folder failed the same way, also with KLU, and found its operating point with p2 held at 0 V or at 20 mV. The run with doubled wires held p2 at another level and passed.

- Fix: a frozen ring deck with no operating point runs again with the ring nodes held 20 mV inside the rails, as the tuning decks already did, and the bench prints the phases that needed it. That phase's noise is then taken with the node 20 mV inside the rail, which cannot be compared with the exact level, since that has no operating point.
- The model bench at fast on commit 87207bc (`signoff sim signoff/anktune.toml model --corner fast`, schematic) needed the retry at phase 6 and met every row: jitter 1.59 ps, bandwidth 9.64 to 9.94 MHz, peaking 0.34 dB, cold start 28.1 us, ramp error 2.73 ps.
