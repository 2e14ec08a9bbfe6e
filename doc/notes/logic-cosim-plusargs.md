# Co-simulation: plusargs in sim_args

The harness reads its preset from plusargs in the d_cosim sim_args. A plusarg written as `+trace=logic_trace.txt` stopped ngspice with "Undefined parameter [logic_trace.txt]", because ngspice reads `name=value` in the model line as a parameter assignment even inside quotes. A numeric value such as `+value=9` went through, so only non-numeric values (file names, hex masks) are exposed.

Fix: every plusarg uses a colon (`+trace:logic_trace.txt`, `+mask_codes:6f34`), and the harness formats match. ngspice also lowers the case of these strings, so file names are plain lower-case names relative to the run folder.
