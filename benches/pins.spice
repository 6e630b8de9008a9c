* The reference and bias pins' sources: each a Norton source with a zero-volt meter into the pin
* (vmref, vmbias), its shunt where a real source's would be. iref is drawn out of the pin by an
* NMOS mirror across the chip (20 MOhm, 100 fF to vss). ibias is pushed into the pin by a cascoded
* PMOS mirror, so its shunt goes to vdd: the held output moves by Io's ratio (9.5) times any
* change of ibias, and the datasheet asks for at least 500 MOhm (0.7 nA of ibias, 7 nA of output,
* over 1.62-1.98 V).
* The input pin's source is each deck's own stimulus; startup ramps these two and has its own.
iref nref 0 50u
rref nref 0 20meg
cref nref 0 100f
vmref iref nref 0
ibias 0 nbias 10u
rbias nbias vdd 500meg
cbias nbias vdd 100f
vmbias nbias ibias 0
