CI time of the model
====================

Failure
-------
The ``.ci/run`` of revision 3211487 on a clean clone took 3048 s, against the 30 minutes that CI
aims at. The spec group of ``signoff/khamix.toml`` took 1025 s and its faults group 1983 s, where
the revision before had taken 678 s for the faults.

Cause
-----
The model ran its 24 decks of a corner one after another on one thread: 359 s at tt on an idle
machine (``signoff sim signoff/khamix.toml model --corner tt``), of which the 18 periodic
transients took 235 s and the three two-tones 96 s. In the spec group its five corners held five
of the eight cores to the end. In the faults group signoff gives each of the three faults two of
the eight cores, so the fault in the bias reference reruns the model at the five corners in
three rounds, and each round took 11 minutes or more under the load of the other faults. The
ff_cold corner went last, so it ended about 33 minutes into the group and looked like a slow
run. It is not one: the model with that fault at ff_cold alone took 362 s on an idle machine,
as long as tt without it.

Fix
---
The model runs the decks of a corner side by side (``model/ngspice.py``), one ngspice thread
each, on every core that the process may use. The two-tones, the whole mixer and the periodic
transients run first, then the frozen and offset decks, which need the transients' gate
amplitudes. Each deck keeps its own folder, so the figures do not depend on the order. At tt
the model printed the same figures to the last digit in 91 s on the 8 idle cores.

The ``.ci/run`` of revision c43bb13 on a clean clone, with an empty HOME, took 885 s. The spec
group of ``signoff/khamix.toml`` took 546 s and its faults 312 s: the bias reference fault 312 s,
the VREF divider fault 132 s and the start-up fault 86 s. The core's configuration ran beside it,
with its spec group at 386 s. Every worst and typical figure of the README's table reads the
same in that run.
