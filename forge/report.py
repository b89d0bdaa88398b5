"""One Markdown page per graded submission: the grade table, the reasons, and the student's layout
drawn by KLayout with the DRC markers and the first net LVS could not match highlighted. The picture
shows the outline's window (forge/grading.outline_window): a shape far outside would leave the slice
a dot in a blank strip, so a line under the picture names what lies outside."""
import re
from pathlib import Path

DRC_MARK = (1000, 0, 0xff0000, "DRC markers")         # layers added to a copy of the layout for the picture
NET_MARK = (1001, 0, 0x00a0ff, "first unmatched net")
MARK_MIN_NM = 200                                     # markers grown to be visible on a 1200 px picture


def page_name(report, gds_path: Path):
    stem = re.sub(r"[^A-Za-z0-9_-]+", "_", Path(gds_path).stem).strip("_") or "submission"
    return f"{report.cell}-{stem}"


def marked_copy(canonical: Path, drc_markers, net_shapes, out: Path):
    """The canonical layout plus marker layers: DRC boxes (grown) and the net's shapes."""
    import klayout.db as kdb
    ly = kdb.Layout()
    ly.read(str(canonical))
    top = ly.top_cell()
    drc_li = ly.layer(DRC_MARK[0], DRC_MARK[1])
    for _, (x1, y1, x2, y2) in drc_markers:
        box = kdb.DBox(x1, y1, x2, y2).to_itype(ly.dbu)
        grow = max(0, (MARK_MIN_NM - min(box.width(), box.height())) // 2)
        top.shapes(drc_li).insert(box.enlarged(grow, grow))
    if net_shapes is not None:
        top.shapes(ly.layer(NET_MARK[0], NET_MARK[1])).insert(net_shapes)
    ly.write(str(out))
    return out


def outside_note(canonical: Path, window):
    """One line on the shapes of the layout outside `window` (um), as the outline stage words it;
    None if there are none."""
    import klayout.db as kdb
    from . import grading, normalise
    ly = kdb.Layout()
    ly.read(str(canonical))
    found = grading.shapes_outside(ly, ly.top_cell(), window.to_itype(ly.dbu))
    if not found:
        return None
    n, dist, key, box = found
    um = lambda v: round(v * ly.dbu, 3)  # noqa: E731
    return (f"{n} shape(s) lie outside the picture; the farthest, on {normalise.layer_name(key)} at "
            f"({um(box.left)}, {um(box.bottom)})-({um(box.right)}, {um(box.top)}) um, is {um(dist)} um out.")


def write(report, gds_path: Path, canonical: Path, lvs, work: Path, out_dir: Path):
    """Write out_dir/<cell>-<file>.md (and its .png when the layout was admitted); returns the page."""
    import klayout.db as kdb
    from . import grading, picture, signoff
    out_dir.mkdir(parents=True, exist_ok=True)
    name = page_name(report, gds_path)
    lines = [f"# {report.cell}: {Path(gds_path).name}", "",
             f"Lab `{report.lab}`. **Grade {report.grade}/100**, graded in {report.seconds:.0f} s.", "",
             "| stage | points | result |", "|---|---|---|"]
    for s in report.stages:
        reason = s.reason.replace("|", "\\|").replace("\n", " ")
        lines.append(f"| {s.name} | {s.points}/{s.max} | {reason} |")
    detail = [s for s in report.stages if s.findings]
    if detail:
        lines += ["", "## Where to look", ""]
        for s in detail:
            lines.append(f"**{s.name}**")
            lines += [f"- {line}" for line in s.findings] + [""]
    if canonical is not None and canonical.exists():
        drc = next((s for s in report.stages if s.name == "drc"), None)
        markers = drc.data.get("markers", []) if drc else []
        net_name, net_shapes = (None, None)
        if lvs is not None and not lvs.match and lvs.lvsdb:
            net_name, net_shapes = signoff.first_unmatched_net(lvs.lvsdb)
        marked = marked_copy(canonical, markers, net_shapes, work / f"{report.cell}_marked.gds")
        png = out_dir / f"{name}.png"
        window = grading.outline_window(grading.Lab(grading.find_lab(report.lab)))
        picture.render_png(marked, report.cell, png, highlights=[DRC_MARK, NET_MARK], window=window)
        legend = []
        if markers:
            out = sum(1 for _, b in markers if not kdb.DBox(*b).inside(window))
            legend.append(f"red: {len(markers)} DRC marker(s)"
                          + (f", {out} of them outside the picture" if out else ""))
        if net_name:
            legend.append(f"blue: net {net_name}, the first LVS could not match")
        lines += ["", "## Layout", "", f"![{report.cell}]({png.name})", "",
                  f"Drawn by KLayout from the graded (normalised) layout over the outline's window "
                  f"({window.left:g}, {window.bottom:g})-({window.right:g}, {window.top:g}) um"
                  + (": " + "; ".join(legend) if legend else "") + ".", ""]
        note = outside_note(canonical, window)
        if note:
            lines += [note, ""]
    page = out_dir / f"{name}.md"
    page.write_text("\n".join(lines) + "\n")
    return page
