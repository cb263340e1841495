# Lock search stepped away from the lock point at slow_cold

The first shared lock search (benches/lock_point.inc) started its secant at vcn 0.9 and 1.0 V with a 13 ns window. At slow_cold tap 32 had not switched by the end of the window at 0.9 V, so that point took the window as its delay (11.0 ns against about 14 ns), and the next point jumped to 1.43 V.

Cause: a clipped delay is a lower bound, and on a secant it bends the line far from the root when both points lie close together.

Fix: the search starts at 0.95 and 1.05 V, which lie on either side of the lock at all three locked corners, and its first three points run in a 17 ns window. It then found 0.941, 1.016 and 0.905 V at typical, slow_cold and fast_hot (schematic, before the lines were drawn).
