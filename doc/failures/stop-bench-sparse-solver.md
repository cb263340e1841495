# Stop tree bench ran for a quarter of an hour at one corner

The first run of `benches/stop_tree.py` at typical was stopped after 14 minutes of CPU. With `parasitics = "rc"` the extracted core carries about 12,000 resistors, 5,300 of them on vdd and 5,000 on vss, where the reduction of Magic's network leaves dense meshes. ngspice's default Sparse solver spent 0.33 s on each factorisation of that matrix (166 s of a 0.2 ns trial).

Fix: the bench's deck sets `option klu`. The same 0.2 ns trial took 10 s of factorisation, and the whole bench took 59 s of CPU at typical in `signoff sim`. The bench runs no `.noise`, which KLU breaks.
