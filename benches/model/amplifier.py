import numpy as np

from .common import fill, run_deck
from .settle import next_load

GAIN_SPAN = 0.8
GAIN_STEP = 0.1
POLY = "r.xbias.xrm.rbody"


def sweep_lines(start, span=GAIN_SPAN, step=GAIN_STEP, substeps=5):
    """Control lines for two dc sweeps of the output difference, out in both directions from the
    pinned difference start to the ends of the grid, each point solved from the one before in
    steps of a fifth of the grid, and the points on the grid printed once."""
    targets = np.round(np.arange(-span, span + step / 2, step), 6)
    nearest = int(np.argmin(np.abs(targets - start)))
    fine = step / substeps
    lines = []
    for last, direction, skip in ((targets[-1], 1, 0), (targets[0], -1, 1)):
        first = targets[nearest] - start
        count = int(round(abs(last - targets[nearest]) / fine))
        if count // substeps < skip:
            continue
        lines += [f"dc vdiff {first:.6f} {first + direction * count * fine:.6f} {direction * fine:.6f}",
                  "let sweep_vod = v(o1p) - v(o1n)", "let sweep_vid = v(xs1.sumn) - v(xs1.sump)",
                  f"let index = {skip * substeps}", f"repeat {count // substeps + 1 - skip}",
                  "  let vod = sweep_vod[index]", "  let vid = sweep_vid[index]",
                  "  echo \"point\"", "  print vod vid", f"  let index = index + {substeps}", "end"]
    return "\n".join(lines)


def gain_curve(log, span=0.7):
    """Open-loop gain d(vod)/d(vid) between neighbouring points of the sweep, at their mean vod."""
    points, current = [], None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["point"]:
            current = {}
            points.append(current)
        elif current is not None and len(words) == 3 and words[0] in ("vod", "vid") and words[1] == "=":
            current[words[0]] = float(words[2])
    if any(set(point) != {"vod", "vid"} for point in points):
        raise ValueError("a sweep point lacks its vod or vid")
    points = [[point["vod"], point["vid"]] for point in points]
    if len(points) < 3:
        raise ValueError("the gain sweep printed no points")
    points = np.array(points)
    if not np.all(np.isfinite(points)):
        raise ValueError("a sweep point is not a number")
    points = points[np.argsort(points[:, 0])]
    vod, vid = points[:, 0], points[:, 1]
    if vod[0] > -span or vod[-1] < span:
        raise ValueError(f"the sweep covers {vod[0]:.3f} to {vod[-1]:.3f} V, short of +-{span} V")
    dvod, dvid = np.diff(vod), np.diff(vid)
    if np.any(dvod <= 0) or np.any(dvid <= 0):
        raise ValueError("the output difference does not rise with the input difference over the sweep")
    return (vod[1:] + vod[:-1]) / 2, dvod / dvid


def noise_sections(log):
    """The 'name = value' lines printed after each 'section NAME' line of a log."""
    sections, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if words[:1] == ["section"] and len(words) == 2:
            current = sections.setdefault(words[1], {})
        elif current is not None and len(words) == 3 and words[1] == "=":
            try:
                current[words[0]] = float(words[2])
            except ValueError:
                raise ValueError(f"garbled noise line: {line!r}") from None
    return sections


def integrated_noise(section, name):
    """Integrated output noise in V2 of one .noise run, with every device's share checked."""
    if "onoise_total" not in section:
        raise ValueError(f"{name} noise: no onoise_total")
    shares = {key: value for key, value in section.items() if key.startswith(("onoise_total_", "onoise_total."))}
    if not shares:
        raise ValueError(f"{name} noise: no device contributions")
    bad = [key for key, value in shares.items() if not np.isfinite(value) or value < 0]
    if bad or not np.isfinite(section["onoise_total"]) or section["onoise_total"] <= 0:
        raise ValueError(f"{name} noise: {', '.join(bad[:3]) or 'total'} is negative or not a number")
    return section["onoise_total"] ** 2


def top_plate_parasitic(section, cs, cf):
    """Capacitance a side on the summing node beyond Cs and Cf, from the node capacitance that the
    deck measures with the top plates open."""
    node = section.get("node")
    if node is None or not np.isfinite(node) or node <= cs + cf:
        raise ValueError(f"summing node capacitance {node} is not above Cs + Cf = {cs + cf:.4e} F")
    return node - cs - cf


def amplifier(folder, header, netlist, cell, size, states, cs, cf, reltol=1e-7):
    """Gain curve, amplify-phase noise and sampling noise of one stage size driving its own next stage,
    around operating points pinned to its settled transient."""
    with open(netlist) as handle:
        if "g5v0d10v5" in handle.read():
            raise ValueError("a 5 V device in the cells gives .noise negative thermal noise")
    amplify, sampling = states["amplify"], states["sampling"]
    vod = amplify["outp"] - amplify["outn"]
    values = {"header": header, "netlist": netlist, "cell": cell, "load": size["load"],
              "next": "\n".join(next_load(netlist, size["next"], "o2p", "o2n")), "cs": f"{cs:.6e}", "cf": f"{cf:.6e}",
              "incm": f"{(amplify['sump'] + amplify['sumn']) / 2:.9f}",
              "inshift": f"{(amplify['sump'] - amplify['sumn'] - vod) / 2:.9f}",
              "shift": f"{(amplify['outp'] + amplify['outn']) / 2 - amplify['control']:.9f}",
              "sampling_shift": f"{(sampling['outp'] + sampling['outn']) / 2 - sampling['control']:.9f}",
              "centre": f"{-vod:.9f}", "sweep": sweep_lines(vod), "reltol": reltol}
    log, cpu = run_deck(folder, f"amplifier_{cell}", fill("amplifier.sp", values))
    vout, a0 = gain_curve(log)
    sections = noise_sections(log)
    for section in ("amplify", "vcmi", "plate", "sampling"):
        if section not in sections:
            raise ValueError(f"amplifier {cell}: no {section} section printed")
    poly = {section: sections[section].get(f"onoise_total_{POLY}") for section in ("amplify", "vcmi")}
    if any(share is None or not np.isfinite(share) for share in poly.values()) or poly["vcmi"] <= 0:
        raise ValueError(f"the bias's poly resistor makes no noise: {poly}")
    gain = (cs + cf) / cf
    noise = {"sampling": integrated_noise(sections["sampling"], "sampling"),
             "amplifier": integrated_noise(sections["amplify"], "amplify") / gain ** 2,
             "top_plate": top_plate_parasitic(sections["plate"], cs, cf)}
    return {"vout": vout, "a0": a0}, noise, {key: value ** 2 for key, value in poly.items()}, cpu
