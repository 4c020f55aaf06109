* SKIN ELECTRODE
* Each deck keeps its half-cell source ahead of CELL, because the decks drive and alter it by name.
.subckt electrode CELL LEAD noisy=1
Rs CELL skin 1k noisy={noisy}
Rp skin LEAD 620k noisy={noisy}
Cp skin LEAD 4.7n
.ends electrode
