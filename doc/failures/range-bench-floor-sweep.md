# Range bench took nine minutes a condition

The first range bench found the charge pump's floor with a 400-point DC sweep of the pump output. The sweep solved the whole bench at every point, both lines and the bias generator included, and the two 41 ns transients ran at 5 ps steps. The bench took 9 minutes of CPU at typical against a budget of 3.

Fix: the pump copy is now held against half its own current (5 uA) by a bench source, so one operating point gives the floor, and the transients run at 20 ps steps.
