#!/usr/bin/env python3
"""Write the flow's routed gate netlist of sd_logic as the SPICE subcircuit sd_logic of kit cells.

    python3 tools/v2spice.py ROUTED.v OUT.sp

ROUTED.v is OpenROAD's Verilog of the routed block (6_final.v, flow/sd_logic). Each kit cell instance becomes
an X line in the pin order of the kit's own subcircuit (sky130_fd_sc_hd.spice under $PDK_ROOT), with VPWR and
VPB on vdd, VGND and VNB on vss. Fill, tap and decap cells carry no signal (they only tie the wells and load the
supplies, which the benches' ideal vdd does not see): OpenROAD's Verilog leaves them out, and any that appear are
dropped here. An assign between two
nets becomes a zero-volt source. The subcircuit's ports are those of cells/sd_logic.sp, in its order. Every
cell used must be listed in signoff/design.toml's [library] cells, for signoff to supply its netlist.
"""
import os
import re
import sys
import tomllib

PORTS = ["phi1", "phi2", "d", "rst", "p1", "p2", "p1d", "p2d", "p1db", "p2db",
         "y1", "y1b", "y2", "y2b", "dout", "vdd", "vss"]
SUPPLY = {"VPWR": "vdd", "VPB": "vdd", "VGND": "vss", "VNB": "vss"}
DROPPED = re.compile(r"sky130_(fd|ef)_sc_hd__(fill|tapvpwrvgnd|decap)")
KIT_SPICE = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                         "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice")


def kit_pins():
    pins = {}
    with open(KIT_SPICE) as f:
        for line in f:
            if line.lower().startswith(".subckt"):
                words = line.split()
                pins[words[1]] = words[2:]
    return pins


def net_name(name):
    name = name.strip()
    if name.startswith("\\"):
        name = name[1:]
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def main():
    src, out = sys.argv[1], sys.argv[2]
    text = open(src).read()
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    text = re.sub(r"//[^\n]*", "", text)
    text = re.sub(r"\(\*.*?\*\)", "", text, flags=re.S)
    body = text[text.index("module sd_logic"):text.index("endmodule")]
    pins = kit_pins()
    listed = set(tomllib.load(open("signoff/design.toml", "rb"))["library"]["cells"])

    lines, dropped, used, n = [], {}, {}, 0
    for stmt in body.split(";"):
        stmt = " ".join(stmt.split())
        m = re.match(r"assign (\S+) = (\S+)$", stmt)
        if m:
            n += 1
            lines.append(f"Vassign{n} {net_name(m.group(1))} {net_name(m.group(2))} 0")
            continue
        m = re.match(r"(sky130_\w+) (\\\S+|\w+) \((.*)\)$", stmt)
        if not m:
            continue
        cell, inst, conns = m.group(1), m.group(2), m.group(3)
        if DROPPED.match(cell):
            dropped[cell] = dropped.get(cell, 0) + 1
            continue
        if cell not in pins:
            sys.exit(f"v2spice: {cell} is not in the kit's SPICE")
        if cell not in listed:
            sys.exit(f"v2spice: {cell} ({inst}) is not in signoff/design.toml's [library] cells")
        conn = {p: net_name(v) for p, v in re.findall(r"\.(\w+)\(([^()]*)\)", conns)}
        nodes = []
        for p in pins[cell]:
            if p in SUPPLY:
                nodes.append(SUPPLY[p])
            elif p in conn and conn[p]:
                nodes.append(conn[p])
            else:
                sys.exit(f"v2spice: {inst} ({cell}) leaves pin {p} open")
        used[cell] = used.get(cell, 0) + 1
        lines.append(f"X{net_name(inst)} {' '.join(nodes)} {cell}")

    missing = [p for p in PORTS[:-2] if not any(f" {p} " in f" {l} " for l in lines)]
    if missing:
        sys.exit(f"v2spice: ports {missing} are not connected")
    with open(out, "w") as f:
        f.write("* sd_logic: the routed gate netlist of flow/sd_logic (OpenROAD on sky130hd, rtl/sd_logic.sv),\n")
        f.write(f"* written by tools/v2spice.py from {src}. Generated: not committed.\n")
        f.write("* Cells: " + ", ".join(f"{c.replace('sky130_fd_sc_hd__', '')} x {k}" for c, k in sorted(used.items())) + "\n")
        f.write("* Dropped (no signal; well ties and supply decoupling only): "
                + (", ".join(f"{c.split('__')[1]} x {k}" for c, k in sorted(dropped.items())) or "none") + "\n")
        f.write(f".subckt sd_logic {' '.join(PORTS)}\n")
        f.write("\n".join(lines) + "\n")
        f.write(".ends sd_logic\n")
    print(f"v2spice: {sum(used.values())} cells into {out}")


if __name__ == "__main__":
    main()
