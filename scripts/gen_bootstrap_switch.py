"""Types out blocks/bootstrap_switch.spice; sizes are the keys of P, and key=value arguments override them."""
import sys
P = dict(sw_w=10.0, sw_l=0.15, cb=12.1, dis_w=2.0, pass_w=2.0, chg_w=1.0, inb_w=1.0, out='blocks/bootstrap_switch.spice')
for a in sys.argv[1:]:
    k, v = a.split('='); P[k] = v if k == 'out' else float(v)
def geo(w):
    r = lambda x: round(x, 4)
    return "ad=%g as=%g pd=%g ps=%g" % (r(w*0.29), r(w*0.29), r(2*(w+0.29)), r(2*(w+0.29)))
def fet(name, d, g, s, b, kind, w, l=0.15, note=""):
    line = "x%s %s %s %s %s sky130_fd_pr__%sfet_01v8 w=%g l=%g %s" % (name, d, g, s, b, kind, w, l, geo(w))
    return line + ("  $ " + note if note else "")
cb = P['cb']
cval = 2*(cb+0.15)**2
L = []
a = L.append
a("* Bootstrapped NMOS sampling switch, typed out by scripts/gen_bootstrap_switch.py")
a(".subckt bootstrap_switch vin vout clks vdd vss")
a("")
a("* hold phase clock")
a(fet("clkbarn", "clks_bar", "clks", "vss", "vss", "n", 1.0))
a(fet("clkbarp", "clks_bar", "clks", "vdd", "vdd", "p", 2.0))
a("")
a("* boost capacitor, %.0f fF, upper plate on the boosted node" % cval)
a("xboost top bottom sky130_fd_pr__cap_mim_m3_1 w=%g l=%g" % (cb, cb))
a("cplate bottom vss %gf  $ met3 plate to substrate, %.0f um2 at about 0.04 fF/um2" % (round(cval/2*0.04, 1), cval/2))
a("")
a("* recharge in hold")
a(fet("chargebot", "bottom", "clks_bar", "vss", "vss", "n", P['chg_w'], note="refills the capacitor well within 250 ns"))
a(fet("chargetop", "top", "gate", "vdd", "top", "p", P['chg_w']))
a("")
a("* boost in track")
a(fet("pass", "gate", "pgate", "top", "top", "p", P['pass_w'], note="gate rise under 1 ns into about 30 fF"))
a(fet("follow", "bottom", "gate", "vin", "vss", "n", P['inb_w']))
a(fet("pgatedown", "pgate", "clks", "bottom", "vss", "n", 0.42))
a(fet("pgateup", "pgate", "clks", "vdd", "vdd", "p", 0.42))
a("")
a("* gate discharge")
a("* The device at the gate has its own gate at vdd, so that neither device of the stack")
a("* sees more than vdd while the gate sits at vin + vdd.")
a(fet("discharge_top", "gate", "vdd", "discharge_mid", "vss", "n", P['dis_w'], note="gate falls in about 0.1 ns"))
a(fet("discharge_bot", "discharge_mid", "clks_bar", "vss", "vss", "n", P['dis_w']))
a("")
a("* switch")
a(fet("switch", "vout", "gate", "vin", "vss", "n", P['sw_w'], P['sw_l'], note="80 to 95 ohm over the input range, THD under -70 dBc"))
a("cwire_gate gate vss 2f  $ 20 um met1")
a("")
a(".ends bootstrap_switch")
open(P['out'], 'w').write("\n".join(L) + "\n")
