"""Types out blocks/comparator.spice; sizes are the keys of P, and key=value arguments override them."""
import sys
P = dict(
  chain_l=0.5, tail_w=2.0, pair_w=36.0, pair_l=0.3, pair_nf=12, rst_w=0.84,
  pu_w=6.0, latch_l=0.3, xp_w=2.0, xn_w=2.0, ltail_w=0.5, on_w=1.0, op_w=2.0,
  unit=1.47, intcap=2.0, tail_l=0.3, late_l=0.5, sn=0.5, sp=1.0, sin=0.75, sip=1.5)
for a in sys.argv[1:]:
    k,v=a.split('='); P[k]=v if k=='out' else float(v)
def geo(w):
    return "ad=%g as=%g pd=%g ps=%g" % (round(w*0.29,4), round(w*0.29,4), round(2*(w+0.29),4), round(2*(w+0.29),4))
def geo_shared(w):
    # even finger count: each drain and source strip is shared by two fingers
    return "ad=%g as=%g pd=%g ps=%g" % (round(w*0.29/2,4), round(w*0.29/2,4), round(w+0.58,4), round(w+0.58,4))
def fet(name, d, g, s, b, kind, w, l, note="", shared=False):
    t = "sky130_fd_pr__%sfet_01v8" % kind
    line = "x%s %s %s %s %s %s w=%g l=%g %s" % (name, d, g, s, b, t, w, l, geo_shared(w) if shared else geo(w))
    return line + ("  $ " + note if note else "")
def inv(name, a, y, hi, wn=0.42, wp=0.84, l=0.15, note="", body="vdd"):
    return [fet(name+"n", y, a, "vss", "vss", "n", wn, l, note),
            fet(name+"p", y, a, hi, body, "p", wp, l)]
def nor2(name, a, b, y, wn=0.42, wp=0.84, l=0.15, note=""):
    m = name + "_mid"
    return [fet(name+"na", y, a, "vss", "vss", "n", wn, l, note),
            fet(name+"nb", y, b, "vss", "vss", "n", wn, l),
            fet(name+"pa", m, a, "vdd", "vdd", "p", wp, l),
            fet(name+"pb", y, b, m, "vdd", "p", wp, l)]
L = []
a = L.append
a("* Dynamic comparator, PMOS-input integrating preamplifier, capacitive offset trim, typed out by scripts/gen_comparator.py")
a(".subckt comparator clk clks inp inn trim0 trim1 trim2 trim3 trim4 outp outn vref vdd vss")
a("")
a("* delayed sampling clock")
a("* The trim plates must not move until the sampling switches are fully off, and the")
a("* first strobe must wait for the trim, so clks is delayed here by long-channel inverters.")
cl = P['chain_l']
nodes = ["clks", "clks_d1", "clks_d2", "clks_d3", "clks_delayed", "clks_d5", "clks_late"]
for i in range(6):
    L.extend(inv("chain%d" % i, nodes[i], nodes[i+1], "vdd", l=cl,
                 note="0.18 ns a stage at tt, delay_inv.csv" if i == 0 else ""))
a("")
a("* trim selection")
for i in range(5):
    L.extend(inv("tinv%d" % i, "trim%d" % i, "trim_bar%d" % i, "vdd"))
for i in range(5):
    L.extend(nor2("pickp%d" % i, "clks_delayed", "trim_bar%d" % i, "pick_p%d" % i))
    L.extend(nor2("pickn%d" % i, "clks_delayed", "trim%d" % i, "pick_n%d" % i))
L.extend(inv("pickfix", "clks_delayed", "pick_fixed", "vdd"))
a("")
a("* trim plate drivers, vref to vss")
for side in "pn":
    for i in range(5):
        wn, wp = (1.0, 2.0) if i == 4 else ((0.5, 1.0) if i == 3 else (0.42, 0.84))
        note = "tau under 0.1 ns into %d units" % (2**i) if i >= 3 else ""
        L.extend(inv("drv%s%d" % (side, i), "pick_%s%d" % (side, i), "plate_%s%d" % (side, i), "vref", wn, wp, note=note))
L.extend(inv("drvfix", "pick_fixed", "plate_fixed", "vref"))
a("")
u = P['unit']
cu = 2*(u+0.15)**2
a("* trim capacitors, unit %.3g fF = 2 fF/um2 x (%g um + 0.15 um)^2" % (cu, u))
a("* inp side: 2^i units on bit i and one dummy held at vref")
a("* inn side: 2^i units on the complement of bit i and one unit that always switches,")
a("* so both inputs carry 32 units and code 16 gives no shift")
for side in "pn":
    node = "inp" if side == "p" else "inn"
    for i in range(5):
        for k in range(2**i):
            a("xc%s%d_%d %s plate_%s%d sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (side, i, k, node, side, i, u, u))
    if side == "p":
        a("xcp_dummy inp vref sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (u, u))
    else:
        a("xcn_fixed inn plate_fixed sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (u, u))
a("")
a("* strobe, held off until the trim has settled")
L.extend(inv("clkinv", "clk", "clk_bar", "vdd"))
L.extend(nor2("strobe", "clk_bar", "clks_late", "strobe", P["sn"], P["sp"], note="near-minimum drivers to save clock energy"))
L.extend(inv("strobeinv", "strobe", "strobe_bar", "vdd", P["sin"], P["sip"], note="preamp tail and resets, about 6 fF"))
L.extend(inv("strobelate", "strobe_bar", "strobe_late", "vdd", l=P["late_l"], note="holds the latch tail off while the integrating nodes leave ground"))
a("")
a("* preamplifier")
a(fet("tail", "tail", "strobe_bar", "vdd", "vdd", "p", P["tail_w"], P["tail_l"], "sets the current, 1.4 ns decision at 0.6 V common mode against gain and noise"))
a(fet("inp", "intp", "inp", "tail", "vdd", "p", P['pair_w'], P['pair_l'], "%d fingers, 3.5 mV pair sigma, 5 mV comparator sigma over seeds (sim/comparator_offset.py)" % P['pair_nf'], shared=True))
a(fet("inn", "intn", "inn", "tail", "vdd", "p", P['pair_w'], P['pair_l'], shared=True))
a(fet("rstp", "intp", "strobe_bar", "vss", "vss", "n", P['rst_w'], 0.15, "clears the integrating node within the reset"))
a(fet("rstn", "intn", "strobe_bar", "vss", "vss", "n", P['rst_w'], 0.15))
a("cwire_intp intp vss %gf  $ 20 um met1 at 0.1 fF/um" % P['intcap'])
a("cwire_intn intn vss %gf" % P['intcap'])
a("")
a("* latch")
a(fet("pup", "latp", "intp", "vdd", "vdd", "p", P['pu_w'], P['latch_l'], "holds the latch up until the preamp has integrated; long, for matching"))
a(fet("pun", "latn", "intn", "vdd", "vdd", "p", P['pu_w'], P['latch_l']))
a(fet("xpp", "latp", "latn", "vdd", "vdd", "p", P['xp_w'], P['latch_l'], "latch devices at L 0.3, the preamp's gain is only about 5 when they commit"))
a(fet("xpn", "latn", "latp", "vdd", "vdd", "p", P['xp_w'], P['latch_l']))
a(fet("xnp", "latp", "latn", "latch_tail", "vss", "n", P['xn_w'], P['latch_l'], "at 1/0.15 its mismatch alone gave 20 mV of offset"))
a(fet("xnn", "latn", "latp", "latch_tail", "vss", "n", P['xn_w'], P['latch_l']))
a(fet("ltail", "latch_tail", "strobe_late", "vss", "vss", "n", P["ltail_w"], 0.15, "weaker than the pull-ups, so the latch waits for the preamp"))
a("cwire_latp latp vss 1f  $ 10 um met1")
a("cwire_latn latn vss 1f")
a("")
a("* output drivers")
L.extend(inv("outp", "latn", "outp", "vdd", P['on_w'], P['op_w'], note="edge under 0.15 ns into 20 fF"))
L.extend(inv("outn", "latp", "outn", "vdd", P['on_w'], P['op_w']))
a("")
a(".ends comparator")
open(P.get('out', 'blocks/comparator.spice'), 'w').write("\n".join(L) + "\n")
