KLU in the noise bench
======================

With KLU made the solver of every macro bench, the noise bench of the specification table printed no figure: its .noise results came back empty and the figure's expressions were invalid. The block configuration, which keeps the default solver, gave 0.174 LSB rms at tt from the same deck.

The noise deck selects the SPARSE solver itself before its analyses, and reads 0.174, 0.147 and 0.209 LSB rms at tt, ss_cold and ff_hot under either configuration.
