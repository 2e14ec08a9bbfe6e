# Integral path: a 12-bit residue add does not fit the dither clock

The first cut of the prepared-code dither kept the whole 12-bit residue add in the dither domain, with both next states registered one edge ahead so that the select came from a flop. Its estimate at slow (yosys and OpenSTA, see the note on the integral path's dither) gave -325 ps from the residue back to itself and -393 ps on the crossing into it, against the 570 ps dither period.

Cause: the stock flow maps every adder onto the kit's full-adder cells (extract_fa and the asap7 adder map, ahead of abc), which gives a ripple of about 60 to 75 ps a bit at slow whatever the RTL's structure. A bare registered 12-bit add written as a Kogge-Stone prefix came out at 668 ps from flop to flop, and the same add written as a + b at 682 ps. The flop's clock to output (80 to 125 ps) and setup (35 ps) leave about 400 ps for logic at 570 ps, so no 12-bit carry chain fits.

Fix: the residue is added in 2-bit segments, and each segment's carry enters the next segment on the following dither edge. The longest chain is then two full adders and a carry in. Every carry is still counted once, so the mean is exact, but a unit can come up to five dither periods late. The same estimate gives +129 ps on the crossing and +145 ps inside the domain at 570 ps. With 3-bit segments it gave +73 and +150 ps.
