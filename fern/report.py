import os
import subprocess

from fern.netlist import element_count


def commit_of(root=".") -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                               capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with local changes" if dirty else "")


def table(header, rows) -> list[str]:
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def stack_section(stack) -> list[str]:
    lines = [f"## Stack ({stack.kit}, corner {stack.corner}, {stack.temp:g} C, resistor setting {stack.res_setting})", ""]
    rows = [(source.what, source.value, f"$PDK_ROOT/{source.path}", source.line) for source in stack.sources]
    return lines + table(("value", "used", "file", "line"), rows) + [""]


def substrate_section(cases, overrides) -> list[str]:
    rows = []
    for case in cases:
        origin = overrides.get(case.name) or case.source
        rows.append((case.name, f"{case.sigma_si:g}", f"{case.h_si * 1e6:g}", origin))
    lines = ["## Substrate", ""]
    return lines + table(("case", "sigma_si (S/m)", "h_si (um)", "source"), rows) + [""]


def model_section(results) -> list[str]:
    rows = []
    for result in results:
        for model, counts in zip(result["models"], result["counts"]):
            info = model.info
            elements = element_count(counts)
            h_eff = ", ".join(f"{layer} {value.real * 1e6:.1f}{value.imag * 1e6:+.1f}j um"
                              for layer, value in info["h_eff"].items())
            rows.append((model.case, f"{model.freq / 1e9:g}", info["segments"], info["filaments"], elements,
                         h_eff, f"{info['seconds']:.2f}"))
    lines = ["## Full models", "",
             "One netlist per case and frequency. Elements are the R, L and K lines of the "
             "written netlist and the controlled terms of its E and H sources. Seconds are the filament solve of one frequency on one core; "
             "the mesh and free-space matrix of a case are built once.", ""]
    return lines + table(("case", "GHz", "segments", "filaments", "elements", "h_eff", "seconds"), rows) + [""]


def window_section(results, misses) -> list[str]:
    rows = []
    for result in results:
        for full_counts, window, counts in zip(result["counts"], result["windows"], result["window_counts"]):
            full = element_count(full_counts)
            rows.append((window.case, f"{window.freq / 1e9:g}", window.level, f"{window.wef:g}",
                         max(window.info["group_sizes"]), window.info["solves"], full, element_count(counts),
                         f"{element_count(counts) / full:.3f}", f"{window.info['seconds']:.2f}"))
    lines = ["## Windowed models", "",
             "Seconds cover the group and span solves of one frequency on one core.", ""]
    lines += table(("case", "GHz", "level", "WEF", "largest group", "solves", "full elements",
                    "windowed elements", "ratio", "seconds"), rows)
    for name, reason in misses.items():
        lines += ["", f"No windowed model is written for {name}: {reason}"]
    return lines + [""]


def write_run_report(path, stack, cases, results, overrides, command, misses=None) -> None:
    lines = ["# FERN run", "",
             f"Made by `{command}` at commit {commit_of()}.", ""]
    lines += stack_section(stack)
    lines += substrate_section(cases, overrides)
    lines += model_section(results)
    lines += window_section(results, misses or {})
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
