* Whole-circuit transient options

* Trapezoidal integration with loose Newton tolerances, because the kit's MOS models make every
* time point costly. The truncation tolerance is the strict one (xtrtol=1), because at 7 a step of
* 0.3 ns was accepted while the comparator's latch imbalance grew twelvefold, and Newton then
* diverged at the next step. It is not a cure for every case: a latch that starts from an exactly
* zero input in reset can still stop a run (see the design notes). The bench clock's breakpoints
* keep the step short across each clock edge, and the post script's bit check shows that the
* comparator still decides as its input says.
.option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-4 xtrtol=1
