# Loop deck: presets 7 MHz off

The first presets put the accumulator about two codes from where the loop then locked.

- Cause: each preset run measured the ring from a third of a 2.3 ns run, and the ring runs about 7 MHz slow over its first nanosecond while its swing builds up.
- Fix: the preset runs measure after the first nanosecond, over twelve cycles. The loop now locks within about 2.6 MHz of the preset, which includes the few millivolts of vprop that the PFD's static balance holds.
- The ring bench's start offsets for vprop and the tuning node did not carry over to the whole deck, which starts from its own operating point, and applying them moved the lock point by three codes. The loop deck starts from its own operating point instead.
