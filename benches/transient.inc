* Whole-circuit transient options

* Trapezoidal integration with a loose step control, because the kit's MOS models make every time
* point costly. The breakpoints of the bench clock keep the step short across each clock edge, and
* the post script's bit check shows that the comparator still decides as its input says. The
* controller's XSPICE bridges keep the usual truncation tolerance, which ngspice would cut to 1.
.option method=trap reltol=2e-3 abstol=1e-10 vntol=1e-4 xtrtol=7
