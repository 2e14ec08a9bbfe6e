# Case datasheet

Text before the generated part.

## Doubled wire load

<!-- from here to its end mark, written by bench/wires.py from the runs of make wires -->

No run yet.

<!-- end of the part written by bench/wires.py -->

## Logic

Text after the generated part.
