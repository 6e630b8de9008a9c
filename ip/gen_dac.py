#!/usr/bin/env python3
"""Types out ip/s2i_dac.spice: 31 current units in five binary groups, each group one stacked pair
with m = its unit count (mult gives it the kit's Vth mismatch of that many units)."""
import sys

W_UNIT, L_UNIT = 3.0, 20.0


def mos(name, d, g, s, b, model, w, l):
    a = round(w * 0.29, 3)
    p = round(2 * (w + 0.29), 3)
    return f"X{name} {d} {g} {s} {b} sky130_fd_pr__{model} w={w} l={l} ad={a} as={a} pd={p} ps={p}"


def units(name, drain, gate, n):
    """n units in parallel, each two stacked devices; the n mid nodes sit at one voltage, so the
    group is one stacked pair with m=n, and mult=n scales the kit's mismatch (1/sqrt(l*w*mult))."""
    mid = f"m_{name.lower()}"
    mult = f" m={n} mult={n}" if n > 1 else ""
    return [mos(f"{name}A", mid, gate, "vdd", "vdd", "pfet_01v8_lvt", W_UNIT, L_UNIT) + mult,
            mos(f"{name}B", drain, gate, mid, "vdd", "pfet_01v8_lvt", W_UNIT, L_UNIT) + mult]


out = ["* Typed out by ip/gen_dac.py (python3 ip/gen_dac.py > ip/s2i_dac.spice); edit the script, not this file.",
       ".subckt s2i_dac vdd vss y ibdac vbdac trim4 trim3 trim2 trim1 trim0", ""]
out += ["* REFERENCE",
        "* ten units as one diode take the 2.5 uA drawn at ibdac; unit = two stacked L=20 devices,",
        "* L 40 in all, for sigma(I)/I = 0.54 % (carry step sigma 7.6 nA at tt)"]
out += units("REF", "ibdac", "ibdac", 10)
out += ["XRG ibdac vbdac vss sky130_fd_pr__res_high_po w=0.35 l=3.5 ; RC filter on the unit gate line",
        "C_vbdac vbdac vss 10f ; est. wire", ""]

out += ["* CURRENT UNITS"]
for bit in range(5):
    out.append(f"* bit {bit}: {2 ** bit} unit{'s' if bit else ''}")
    out += units(f"U{bit}", f"d{bit}", "vbdac", 2 ** bit)
out.append("")

out += ["* STEERING", "* to y on trim = 1, else to the dump"]
for bit in range(5):
    w = 0.84 if bit >= 3 else 0.42
    note = " ; W=0.84: 4 uA at < 10 mV drop" if bit == 4 else ""
    out.append(mos(f"SY{bit}", "y", f"tn{bit}", f"d{bit}", "vdd", "pfet_01v8_lvt", w, 0.35) + note)
    out.append(mos(f"SD{bit}", "ydump", f"trim{bit}", f"d{bit}", "vdd", "pfet_01v8_lvt", w, 0.35))
out.append("")

out += ["* DUMP", "* diode to vss holds the dump near y (0.6-0.95 V over 0.25-7.75 uA), units stay saturated",
        mos("DMP", "vss", "vss", "ydump", "vdd", "pfet_01v8_lvt", 4.0, 1.0) + " ; W/L=4: moderate inversion",
        ""]

out += ["* COMPLEMENTS"]
for bit in range(5):
    out.append(f"XI{bit} trim{bit} vss vss vdd vdd tn{bit} sky130_fd_sc_hd__inv_1")
out += ["", "C_y y vss 5f ; est. wire", "C_ydump ydump vss 5f ; est. wire", ".ends s2i_dac"]

sys.stdout.write("\n".join(out) + "\n")
