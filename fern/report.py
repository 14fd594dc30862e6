import math
import os
from pathlib import Path

from fern.markdown import table
from fern.netlist import element_count

LEVEL_CUTS = ("A group is changed by the level when the level leaves out at least one segment of the "
              "aggressor's window that the sideways image reach did not already take in.")


def stack_section(stack) -> list[str]:
    lines = [f"## Stack ({stack.kit}, corner {stack.corner}, {stack.temp:g} C, resistor setting {stack.res_setting})", ""]
    rows = [(source.what, source.value, f"$PDK_ROOT/{source.path}", source.line) for source in stack.sources]
    return lines + table(("value", "used", "file", "line"), rows) + [""]


def substrate_section(case, source) -> list[str]:
    lines = ["## Substrate", ""]
    return lines + table(("sigma_si (S/m)", "h_si (um)", "source"),
                         [(f"{case.sigma_si:.6g}", f"{case.h_si * 1e6:.6g}", source)]) + [""]


def checked_section(case, freqs, outside) -> list[str]:
    """Each value of the run beside the range that a study of the method checked."""
    from fern.ranges import checked_values

    rows = []
    for span, value in checked_values(case, freqs):
        inside = "inside" if span.contains(value) else "**outside the checked range**"
        rows.append((span.quantity, span.shown(value), span.text(), span.study, inside))
    lines = ["## Checked range", ""]
    if outside:
        lines += [f"This case lies outside the checked range in {len(outside)} value"
                  f"{'s' if len(outside) > 1 else ''}. Its models are written, but their error there has not "
                  "been measured.", ""]
    else:
        lines += ["Every value of this run lies inside the range that the studies of the method checked.", ""]
    return lines + table(("quantity", "this run", "checked", "by", "here"), rows) + [""]


def loss_section(summary) -> list[str]:
    """Substrate R' of each line width against the Eq. 3 kernel."""
    lines = ["## Substrate loss", ""]
    where = (f"FERN's substrate R' is {summary['worst_error_pct']:+.2f} % against the Eq. 3 kernel at worst "
             f"({summary['worst_at']})")
    share = (f"the loss makes {summary['share_pct']:.3g} % of the line's R at {summary['share_ghz']:g} GHz "
             "(largest over the line widths)")
    if summary["holds"]:
        lines += [f"The substrate R' holds {summary['bound_pct']:g} % at every line width and frequency of this "
                  f"run. {where}, and {share}.", ""]
    else:
        lines += [f"This case lies {summary['note']}. {where}, and {share}. The image method gives the "
                  "substrate loss this far from the kernel at this substrate, so a test of an extractor's "
                  "substrate loss against this case must allow for it.", ""]
    rows = [(row["layer"], f"{row['width_um']:g}", f"{row['freq_ghz']:g}", f"{row['fern_ohm_per_m']:.5g}",
             f"{row['kernel_ohm_per_m']:.5g}", f"{row['error_pct']:+.2f}", f"{row['share_pct']:.3g}")
            for row in summary["rows"]]
    lines += ["Each line width is taken as a self pair at the geometric mean distance of its cross-section. "
              "The share is the substrate R' over the line's R(f), the kernel's substrate R' plus R_DC per "
              "unit length at this corner.", ""]
    return lines + table(("layer", "width (um)", "GHz", "substrate R' FERN (ohm/m)", "kernel (ohm/m)",
                          "error (%)", "share of R (%)"), rows) + [""]


def model_section(result) -> list[str]:
    rows = []
    for model, counts in zip(result["models"], result["counts"]):
        info = model.info
        h_eff = ", ".join(f"{layer} {value.real * 1e6:.1f}{value.imag * 1e6:+.1f}j um"
                          for layer, value in info["h_eff"].items())
        rows.append((f"{model.freq / 1e9:g}", info["segments"], info["filaments"], element_count(counts),
                     h_eff, f"{info['seconds']:.2f}"))
    lines = ["## Full models", "",
             "One netlist per frequency. Elements are the R, L and K lines of the written netlist and the "
             "controlled terms of its E and B sources. Seconds are the filament solve of one frequency on "
             "one core.", ""]
    return lines + table(("GHz", "segments", "filaments", "elements", "h_eff", "seconds"), rows) + [""]


def window_section(result, miss) -> list[str]:
    lines = ["## Windowed models", ""]
    if miss:
        return lines + [f"No windowed model is written: {miss}", ""]
    rows = []
    for full_counts, window, counts in zip(result["counts"], result["windows"], result["window_counts"]):
        full = element_count(full_counts)
        rows.append((f"{window.freq / 1e9:g}", window.level, f"{window.wef:g}", max(window.info["group_sizes"]),
                     f"{window.info['level_cuts']} of {len(window.info['group_sizes'])}",
                     window.info["solves"], full, element_count(counts), f"{element_count(counts) / full:.3f}",
                     f"{window.info['seconds']:.2f}"))
    lines += [f"{LEVEL_CUTS} Seconds cover the group and span solves of one frequency on one core.", ""]
    lines += table(("GHz", "level", "WEF", "largest group", "groups changed by the level", "solves",
                    "full elements", "windowed elements", "ratio", "seconds"), rows)
    return lines + [""]


def capacitance_section(extraction) -> list[str]:
    rows = []
    for net, ground in extraction.ground.items():
        coupled = extraction.coupled(net)
        partners = ", ".join(f"{other} {value * 1e15:.5g}" for other, value in coupled.items()) or "none"
        rows.append((net, f"{ground * 1e15:.5g}", partners, f"{extraction.total(net) * 1e15:.5g}"))
    lines = ["## Capacitance", "",
             f"Magic {extraction.magic} extracted the case GDS with the technology file `{extraction.tech}` "
             "(`extract all`, `ext2spice cthresh 0`). Magic's substrate node is node 0, so the capacitance to "
             "the lossy substrate is taken to ground with no substrate resistance under it. Magic has one "
             "technology file, so the capacitance is the same at every corner. Each net's ground "
             "capacitance and each pair's coupling capacitance are split over the segments by length, half of a "
             "segment's share at each of its nodes, in the full, the windowed and the RC-limit netlists.", ""]
    return lines + table(("net", "ground (fF)", "coupling (fF)", "total (fF)"), rows) + [""]


def sta_section(designs, reading, withheld=None) -> list[str]:
    lines = ["## SPEF and OpenSTA", ""]
    withheld = withheld or {}
    if withheld:
        lines += [f"No harness or SPEF of path kind {kind} was written at this corner, because "
                  f"{' and '.join(f'`{key}`' for key in keys)} of the pending list stand on the exclusion list of "
                  "OpenSTA against ngspice." for kind, keys in withheld.items()] + [""]
    if not designs:
        if withheld:
            return lines
        return lines + ["The case has no signal line, so it has no harness and no SPEF. Power buses are no nets "
                        "to OpenSTA.", ""]
    lines += [f"Each path kind has a Verilog harness and a SPEF of the signal lines with R_DC at the corner. "
              f"Coupling to a power bus is written as ground capacitance. OpenSTA {reading.version} read the "
              "corner's Liberty, then each harness and its SPEF.", ""]
    checks = {harness.design: harness for harness in reading.harnesses}
    rows = []
    for design in designs:
        checked = checks[design.design]
        rows.append((design.design, f"`{design.verilog.name}`", f"`{design.spef.name}`", len(checked.warnings),
                     len(checked.errors), len(checked.unannotated), len(checked.mismatched)))
    lines += table(("harness", "Verilog", "SPEF", "warnings", "errors", "not fully annotated",
                    "other capacitance"), rows) + [""]
    if reading.liberty_warnings:
        lines += ["OpenSTA printed these warnings while it read the kit's Liberty, before any file of FERN:", ""]
        lines += table(("Liberty", "warning"), [(f"`{Path(path).name}`", text)
                                                for path, text in reading.liberty_warnings]) + [""]
    return lines


def transient_section(transients) -> list[str]:
    from fern.paths.transient import DRIVER_OHMS, LOAD_FARADS, RAMP, SWING, allowed

    lines = ["## Far-end transient", "",
             f"Each line with a ground port is driven in turn by a 0 to {SWING:g} V ramp of {RAMP * 1e12:g} ps "
             f"through {DRIVER_OHMS:g} ohm at its near end, with {LOAD_FARADS * 1e15:g} fF at its far end and the "
             "other lines terminated as in use. The RC limit runs first, its near-end 10 to 90 % rise time t_r "
             "gives f_sig = 0.35 / t_r, and the full and windowed models are extracted at f_sig. The windowed "
             "model runs in its K-element form, the same R and K as its netlists in this folder. Delay runs from "
             "the source ramp's 50 % point to the far end's, and slew is the far end's 10 to 90 % time.", ""]
    if not transients:
        return lines + ["The case has no ground port, so no line is driven.", ""]
    rows = []
    for result in transients:
        for quantity in ("delay", "slew"):
            values = {form: figures[quantity].value for form, figures in result.figures.items()}
            row = [result.line, f"{result.f_sig / 1e9:.4g}", quantity, f"{values['rc'] * 1e12:.4f}",
                   f"{values['full'] * 1e12:.4f}"]
            if "window" in values:
                difference = values["window"] - values["full"]
                row += [f"{values['window'] * 1e12:.4f}",
                        f"{difference * 1e12:+.4f} ({100 * difference / values['full']:+.3f} %)",
                        f"{allowed(values['full']) * 1e12:.3f}"]
            else:
                row += ["not written", "", ""]
            rows.append(row)
    lines += table(("line", "f_sig (GHz)", "figure", "RC limit (ps)", "full (ps)", "windowed (ps)",
                    "windowed against full (ps)", "bound (ps)"), rows) + [""]
    lines += ["The bound is the larger of 5 % of the full model's figure and 2 ps. Each figure was measured "
              "as follows.", ""]
    for result in transients:
        lines.append(f"- {result.line}: near-end rise of the RC limit, {result.rise.describe()}")
        for form, figures in result.figures.items():
            for figure in figures.values():
                lines.append(f"- {result.line}, {form}: {figure.describe()}")
    return lines + [""]


def files_section(files) -> list[str]:
    rows = [(f"`{name}`", model, "none (R_DC)" if freq is None else f"{freq / 1e9:g}") for name, model, freq in files]
    return ["## Files", ""] + table(("netlist", "model", "GHz"), rows) + [""]


def path_section(case, stack, paths, left_out, kinds_asked=None) -> list[str]:
    """Without kinds_asked, a case with signal lines and no path results is
    taken as a run that asked for no path kind."""
    from fern.paths.cellpath import MAX_STEP, OUT_LOAD, PAD_LOAD, corner_values, signal_lines, timeline
    from fern.paths.pathreport import COLUMNS, corner_sentence

    lines = ["## Cell paths", ""]
    if not paths:
        signals = signal_lines(case)
        if not signals:
            return lines + ["The case has no signal line, so no cell path runs through it.", ""]
        if kinds_asked:
            raise ValueError(f"case {case.name}: path kinds {', '.join(kinds_asked)} were asked for, but no path "
                             "result was given for its report")
        return lines + [f"No path kind was asked for in this run (`--paths none`), so no cell path runs through "
                        f"the signal line{'s' if len(signals) > 1 else ''} {', '.join(signals)}.", ""]
    stray = sorted({result.corner for result in paths} - {stack.corner})
    if stray:
        raise ValueError(f"case {case.name}: cell paths of corner {', '.join(stray)} given for a report of corner "
                         f"{stack.corner}")
    corner = corner_values(stack.corner)
    netlists = paths[0].netlists
    given, taken = timeline("in_clk", corner, netlists), timeline("out_pad", corner, netlists)
    lines += [f"Each path kind runs through each signal line between the kit's cells ({paths[0].cells}). PAD takes a "
              f"{given.ramp * 1e9:g} ns ramp to vddio at {given.rise_start * 1e9:g} ns and back at "
              f"{given.fall_start * 1e9:g} ns, buf_16 A a {taken.ramp * 1e12:g} ps ramp to vdd at "
              f"{taken.rise_start * 1e9:g} ns and back at {taken.fall_start * 1e9:g} ns, PAD is loaded with {PAD_LOAD * 1e12:g} pF and X, Y and Q with {OUT_LOAD * 1e15:g} fF, and the "
              f"maximum step is {MAX_STEP * 1e12:g} ps. The RC limit runs first, and the driver pin's faster 10 to "
              "90 % time t_r gives f_sig = 0.35 / t_r, at which the windowed model is extracted and then simulated in "
              "its K-element form. Delays run between "
              "50 % points of each node's own swing, and slews are 20 to 80 % times, the thresholds of the hd and "
              "gpiov2 Liberty files. The load-pin delay runs from the path's source (PAD or A), the net delay from "
              "the driver pin, and the whole-path delay to X, Y or PAD (to the D pin for in_dff, whose clock is held "
              "low).", "", corner_sentence(stack, corner), ""]
    rows = []
    for result in paths:
        for edge in ("rise", "fall"):
            for name, label in COLUMNS:
                limit = result.value("rc", edge, name)
                row = [result.line, result.kind, edge, f"{result.f_sig / 1e9:.4g}", label, f"{limit * 1e12:.3f}"]
                if "window" in result.figures:
                    rlc = result.value("window", edge, name)
                    row += [f"{rlc * 1e12:.3f}", f"{(rlc - limit) * 1e12:+.3f}", f"{100 * (rlc - limit) / limit:+.3f}"]
                else:
                    row += ["not written", "", ""]
                rows.append(row)
    lines += table(("line", "path", "edge", "f_sig (GHz)", "figure", "RC limit (ps)", "RLC (ps)",
                    "RLC against RC (ps)", "(%)"), rows) + [""]
    for (line, kind), reason in sorted(left_out.items()):
        lines += [f"The windowed model of {line} {kind} is left out, because it misses: {reason}", ""]
    lines += ["Each figure was measured as follows.", ""]
    for result in paths:
        for form, edges in result.figures.items():
            for figures in edges.values():
                lines += [f"- {result.line} {result.kind} {form}: {figure.describe()}" for figure in figures.values()]
    return lines + [""]


def write_case_report(path, stack, result, record, miss=None, path_left_out=None, kinds_asked=None) -> None:
    case = result["case"]
    lines = [f"# FERN case {case.name}, corner {stack.corner}", "",
             f"Made by `{record['command']}` (FERN {record['version']}, commit {record['commit']}), "
             f"finished {record['finished']}. Each netlist is one subcircuit named as its file.", ""]
    lines += stack_section(stack)
    lines += substrate_section(case, record["source"])
    lines += checked_section(case, [model.freq for model in result["models"]], record["outside_checked_range"])
    lines += loss_section(record["substrate_loss"])
    lines += model_section(result)
    lines += window_section(result, miss)
    lines += capacitance_section(result["extraction"])
    lines += sta_section(result["designs"], result["reading"], result.get("withheld"))
    lines += transient_section(result["transients"])
    lines += path_section(case, stack, result.get("paths", []), path_left_out or {}, kinds_asked)
    lines += files_section(result["files"])
    Path(path).write_text("\n".join(lines))


def write_index(path, corner, records, latest) -> None:
    rows = []
    for record in records:
        window = f"level {record['level']}, WEF {record['wef']:g}" if record["windowed"] else "none"
        rows.append((f"[{record['case']}]({record['case']}/report.md)", f"`{record['command']}`", record["commit"],
                     record["finished"], f"{record['sigma_si']:.6g}", f"{record['h_si_um']:.6g}", window,
                     sum(name.endswith(".sp") for name in record["files"])))
    lines = [f"# FERN results, corner {corner}", "",
             "Each folder beside this report holds the netlists of one case and a report of its own. "
             "The table gives the run that made each folder.", ""]
    lines += table(("case", "made by", "commit", "finished", "sigma_si (S/m)", "h_si (um)", "windowed",
                    "netlists"), rows)
    lines += ["", latest, ""]
    Path(path).write_text("\n".join(lines))


def write_corner_index(out, failed=()) -> Path:
    """OUT/report.md from what lies on disk: the link of each corner and the
    case records of the run folder it points at."""
    from fern.results import RECORD, ResultsError, RunFolder, read_records
    from fern.tech import CORNERS

    out = Path(out)
    rows = []
    for corner in CORNERS:
        folder = RunFolder(out, corner).current()
        records = read_records(folder) if folder is not None else []
        for record in records:
            if not all(isinstance(record[key], str) for key in ("commit", "finished")):
                raise ResultsError(f"{folder / record['case'] / RECORD}: its commit and finish time are not text")

        link = out / corner
        if records:
            latest = max(records, key=lambda record: record["finished"])
            where = os.readlink(link) if link.is_symlink() else f"{corner}, a folder of an earlier FERN"
            row = [corner, f"[{corner}/report.md]({corner}/report.md)", f"`{where}`", latest["commit"],
                   latest["finished"]]
        else:
            row = [corner, "none yet", "", "", ""]

        note = ""
        if corner in failed:
            log = f"log [{corner}.log]({corner}.log)" if (out / f"{corner}.log").is_file() else "no log"
            note = f"failed, {log}, the earlier results stand" if records else f"failed, {log}"
        rows.append(row + [note])

    lines = ["# FERN results, every corner", "",
             "The main job (`scripts/main`) runs fern run at tt, ss and ff in turn, each corner in a process of "
             "its own, and then writes this index. Each corner's folder is a link to the run folder that holds "
             "its results, and its report.md lists the cases and the run that made each. Commit and finish time "
             "are those of the corner's latest run. A corner whose run failed in the latest main job is marked, "
             "and its earlier results, if any, stand.", ""]
    lines += table(("corner", "results", "run folder", "commit", "finished", "latest main job"), rows)
    out.mkdir(parents=True, exist_ok=True)
    path = out / "report.md"
    path.write_text("\n".join(lines + [""]))
    return path


# worst-net report of OpenSTA against the ngspice RC limit

def worst_entries(values) -> list[tuple[str, float]]:
    """Every (name, value) whose magnitude is the largest, so that equal
    magnitudes of opposite sign are all named."""
    values = list(values)
    if not values:
        raise ValueError("no value was given, so there is no worst")
    for name, value in values:
        if not isinstance(value, (int, float)) or value != value or value in (float("inf"), float("-inf")):
            raise ValueError(f"{name}: {value!r} is not a finite number")
    # magnitudes equal to rounding, as +12.5 % and -12.5 % come out of a subtraction, are both named
    largest = max(abs(value) for _, value in values)
    return [(name, value) for name, value in values if math.isclose(abs(value), largest, rel_tol=1e-9, abs_tol=0)]


def _worst_text(values, unit="%") -> str:
    return " and ".join(f"{name} ({value:+.3f} {unit})" for name, value in worst_entries(values))


def _ps(value) -> str:
    return f"{value * 1e12:.3f}"


def timing_sections(corner, compared, slews, arcs, listed, unjudged=None, rlc=None) -> list[str]:
    """Markdown sections of one corner: nets, spans and whole paths, OpenSTA
    against the ngspice RC limit, the cell arcs of the kit-cell study, and
    the worst of each column by magnitude with its name."""
    from fern.timing.compare import BOUND_PCT, KIND_ARCS

    by_key = {(item.path, item.edge, item.figure): item for item in compared if item.corner == corner}
    paths = list(dict.fromkeys(item.path for item in compared if item.corner == corner))
    if not paths:
        raise ValueError(f"no path was compared at corner {corner}")
    rlc = rlc or {}
    lines = [f"## Corner {corner}", "",
             f"Capacitance is Magic's nominal extraction at every corner; the resistance follows corner {corner}. "
             f"Errors are OpenSTA against ngspice in percent of ngspice; {BOUND_PCT:g} % is the bound of nets and "
             "spans.", ""]

    # nets
    rows = []
    worst = {"net delay": [], "load-pin slew": [], "RLC against RC limit, net delay": []}
    for path in paths:
        for edge in ("rise", "fall"):
            delay, slew = by_key[path, edge, "net_delay"], by_key[path, edge, "net_slew"]
            own = slews[path][edge]
            mark = "listed" if path in listed.get("net", ()) else ""
            change = ""
            if path in rlc:
                rc_value, rlc_value = rlc[path][edge]
                percent = 100 * (rlc_value - rc_value) / rc_value
                change = f"{(rlc_value - rc_value) * 1e12:+.3f} ({percent:+.2f} %)"
                worst["RLC against RC limit, net delay"].append((f"{path} {edge}", percent))
            rows.append((path, edge, _ps(delay.sta), _ps(delay.spice), f"{delay.difference * 1e12:+.3f}",
                         f"{delay.error_pct:+.2f}", _ps(slew.sta), _ps(slew.spice),
                         f"{slew.difference * 1e12:+.3f}", f"{slew.error_pct:+.2f}", _ps(own["load_sta"]),
                         change or "not run", mark))
            worst["net delay"].append((f"{path} {edge}", delay.error_pct))
            worst["load-pin slew"].append((f"{path} {edge}", slew.error_pct))
    lines += ["### Nets", "",
              "Driver output pin to load input pin. The load-pin slew of OpenSTA is the ngspice run's driver-pin "
              "slew plus the degradation that OpenSTA gives the wire with the Liberty's slews; OpenSTA's own "
              "load-pin slew from the driver's Liberty is given beside it.", ""]
    lines += table(("path", "edge", "OpenSTA delay (ps)", "ngspice delay (ps)", "difference (ps)", "error (%)",
                    "OpenSTA slew (ps)", "ngspice slew (ps)", "difference (ps)", "error (%)",
                    "OpenSTA slew from Liberty (ps)", "RLC less RC limit, delay (ps)", "exclusion list"), rows)
    lines.append("")

    # spans and whole paths
    rows = []
    worst.update({"span delay": [], "whole-path delay": []})
    for path in paths:
        for edge in ("rise", "fall"):
            span, whole = by_key[path, edge, "span_delay"], by_key[path, edge, "path_delay"]
            own = slews[path][edge]
            mark = "listed" if path in listed.get("path", ()) else ""
            rows.append((path, edge, _ps(span.sta), _ps(span.spice), f"{span.error_pct:+.2f}", _ps(own["driver_sta"]),
                         _ps(own["driver_spice"]), _ps(whole.sta), _ps(whole.spice), f"{whole.error_pct:+.2f}", mark))
            worst["span delay"].append((f"{path} {edge}", span.error_pct))
            worst["whole-path delay"].append((f"{path} {edge}", whole.error_pct))
    lines += ["### Spans and whole paths", "",
              "The span is what the hd Liberty and the SPEF time: from the gpiov2 IN pin to X, Y or the D pin, with "
              "the IN pin's slew set to the ngspice run's, and from buf_16 A to the gpiov2 OUT pin. The whole path "
              "runs from PAD or A to the path's end with OpenSTA's own slews.", ""]
    unjudged = unjudged or {}
    for reason in dict.fromkeys(unjudged.values()):
        kinds = ", ".join(kind for kind, said in unjudged.items() if said == reason)
        lines += [f"The whole {kinds} paths are reported and not judged at {corner}: {reason}.", ""]
    lines += table(("path", "edge", "OpenSTA span (ps)", "ngspice span (ps)", "error (%)",
                    "driver pin slew, Liberty (ps)", "driver pin slew, ngspice (ps)", "OpenSTA whole path (ps)",
                    "ngspice whole path (ps)", "error (%)", "exclusion list"), rows)
    lines.append("")

    # cell arcs
    rows = []
    worst["cell arc"] = []
    shown = list(dict.fromkeys(name for path in paths for name in KIND_ARCS[path.split("/")[2]][0]))
    for arc in shown:
        entry = arcs[arc]
        error = "no figure" if entry["error"] is None else f"{entry['error']:+.1f}"
        rows.append((arc, entry["netlist"], error, entry["where"], entry["failed"] or ""))
        if entry["error"] is not None:
            worst["cell arc"].append((arc, entry["error"]))
    lines += ["### Cell arcs", "",
              f"The worst error of each arc against its table at {corner} in the kit-cell study, on the netlists that "
              "these paths simulate.", ""]
    lines += table(("arc", "netlist", "worst error (%)", "where", "runs without a figure"), rows)
    lines += ["", "### Worst by magnitude", ""]
    lines += [f"- {what}: {_worst_text(values)}" for what, values in worst.items() if values]
    return lines + [""]
