# block_lvsdb.py: summarise a KLayout .lvsdb (klayout -b -r ... -rd f=FILE).
# Prints every circuit pair with its status and, for mismatching circuits, the
# nets/devices/pins/subcircuits that do not match.
import pya
l2n = pya.LayoutVsSchematic()
l2n.read(f)
xref = l2n.xref()
S = {pya.NetlistCrossReference.Match: "match", pya.NetlistCrossReference.Mismatch: "MISMATCH",
     pya.NetlistCrossReference.NoMatch: "NOMATCH", pya.NetlistCrossReference.Skipped: "skipped",
     pya.NetlistCrossReference.MatchWithWarning: "match(warn)", pya.NetlistCrossReference.None_: "none"}
def nm(o):
    return o.expanded_name() if o is not None and hasattr(o, "expanded_name") else (o.name if o is not None else "-")
for cp in xref.each_circuit_pair():
    st = S.get(cp.status(), str(cp.status()))
    print("CIRCUIT %s / %s: %s" % (nm(cp.first()), nm(cp.second()), st))
    if st.startswith("match"):
        continue
    for what, it in (("net", xref.each_net_pair), ("device", xref.each_device_pair),
                     ("pin", xref.each_pin_pair), ("subcircuit", xref.each_subcircuit_pair)):
        for p in it(cp):
            s = S.get(p.status(), str(p.status()))
            if not s.startswith("match"):
                print("   %s layout=%s schematic=%s %s" % (what, nm(p.first()), nm(p.second()), s))
