* Bench clocks: 0 to the rail, 100 ps edges, each through 100 ohm. The 50% points fall on the
* nominal times: p1 0.5-19.5 ns, p1a 1.0-9.5, p1b 10.0-19.0, p2 20.5-39.5 of each 40 ns cycle.
* The next cell runs in antiphase: its p1 is our p2. The high level follows the rail (the bench's
* supply node), as the chip's own clock buffers would when the supply moves.
.subckt bench_clocks rail p1 p1a p1b p2 lp1 lp1n lp1a lp1b
vu1 u1 0 pulse(0 1 0.45n 0.1n 0.1n 18.9n 40n)
vu1a u1a 0 pulse(0 1 0.95n 0.1n 0.1n 8.4n 40n)
vu1b u1b 0 pulse(0 1 9.95n 0.1n 0.1n 8.9n 40n)
vu2 u2 0 pulse(0 1 20.45n 0.1n 0.1n 18.9n 40n)
vul1n ul1n 0 pulse(1 0 20.45n 0.1n 0.1n 18.9n 40n)
vul1a ul1a 0 pulse(0 1 20.95n 0.1n 0.1n 8.4n 40n)
vul1b ul1b 0 pulse(0 1 29.95n 0.1n 0.1n 8.9n 40n)
b1 s1 0 v=v(rail)*v(u1)
b1a s1a 0 v=v(rail)*v(u1a)
b1b s1b 0 v=v(rail)*v(u1b)
b2 s2 0 v=v(rail)*v(u2)
bl1n sl1n 0 v=v(rail)*v(ul1n)
bl1a sl1a 0 v=v(rail)*v(ul1a)
bl1b sl1b 0 v=v(rail)*v(ul1b)
r1 s1 p1 100
r1a s1a p1a 100
r1b s1b p1b 100
r2 s2 p2 100
rl1 s2 lp1 100
rl1n sl1n lp1n 100
rl1a sl1a lp1a 100
rl1b sl1b lp1b 100
.ends
