# Logic bench: the model saw the dividers run before reset

The first run of the logic bench stopped on the model's assertion that an fdiv period is near N ring cycles: the period was 1.01 us. A second attempt ran, but every register held 0, and the trim ended in cal_fail.

Cause: Verilator starts every flop at 0, so div_rst was 0 at time 0 and the model let its dividers run and give an edge before the logic's reset took effect. The model compares each edge with the previous one, also across a divider reset, so the first edge after the 1 us bias wait was taken for a long period. Then rst_n was held low only until before the first falling reference edge, and without a falling edge on rst_n no flop was reset at all.

Fix: the bench holds the model's dividers and PFD while rst_n is low, holds rst_n low over two falling reference edges, and clears the model's previous-edge time while the dividers are held. The model's own check should forget the previous edge during a divider reset.
