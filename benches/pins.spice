* The reference and bias pins' sources, as the plan gives them: each a Norton source (20 MOhm,
* 100 fF, a mirror output across the chip), with a zero-volt meter into the pin (vmref, vmbias).
* The input pin's source is each deck's own stimulus; startup ramps these two and has its own.
iref nref 0 50u
rref nref 0 20meg
cref nref 0 100f
vmref iref nref 0
ibias 0 nbias 10u
rbias nbias 0 20meg
cbias nbias 0 100f
vmbias nbias ibias 0
