* Bench clocks: 0-vdd pulses, 100 ps edges, each through 100 ohm. The 50% points fall on the
* nominal times: p1 0.5-19.5 ns, p1a 1.0-9.5, p1b 10.0-19.0, p2 20.5-39.5 of each 40 ns cycle.
* The next cell runs in antiphase: its p1 is our p2.
.subckt bench_clocks p1 p1a p1b p2 lp1 lp1n lp1a lp1b
vp1 s1 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 18.9n 40n)
vp1a s1a 0 pulse(0 {vdd} 0.95n 0.1n 0.1n 8.4n 40n)
vp1b s1b 0 pulse(0 {vdd} 9.95n 0.1n 0.1n 8.9n 40n)
vp2 s2 0 pulse(0 {vdd} 20.45n 0.1n 0.1n 18.9n 40n)
vlp1n sl1n 0 pulse({vdd} 0 20.45n 0.1n 0.1n 18.9n 40n)
vlp1a sl1a 0 pulse(0 {vdd} 20.95n 0.1n 0.1n 8.4n 40n)
vlp1b sl1b 0 pulse(0 {vdd} 29.95n 0.1n 0.1n 8.9n 40n)
r1 s1 p1 100
r1a s1a p1a 100
r1b s1b p1b 100
r2 s2 p2 100
rl1 s2 lp1 100
rl1n sl1n lp1n 100
rl1a sl1a lp1a 100
rl1b sl1b lp1b 100
.ends
