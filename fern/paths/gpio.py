import argparse
import shutil
import sys
from dataclasses import dataclass
from pathlib import Path

from fern import ngspice
from fern.provenance import project_file
from fern.tech import TechError, _kit_file, _kit_root

DECK = project_file("decks/gpio_input.sp")
NETLIST = "{kit}/libs.ref/sky130_fd_io/spice/sky130_fd_io.spice"
LIBRARY = "{kit}/libs.tech/combined/sky130.lib.spice"
SPICEINIT = "{kit}/libs.tech/combined/spinit"

# the input path's local ESD nfet, 5.4 um wide, lies below the combined
# library's only bin of esd_nfet_g5v0d10v5 (w from 17.495 um), and ngspice
# stops with 'could not find a valid modelname'
ESD_MODEL = "sky130_fd_pr__esd_nfet_g5v0d10v5"
ESD_WIDTH = 5.4
ESD_WMIN = 17.495
JUNCTION_FIELDS = ("ad", "as", "pd", "ps")


@dataclass(frozen=True)
class Substitute:
    name: str
    text: str
    model: str
    width: float

    def card(self, name, nodes, fields) -> str:
        """Instance card in place of the drawn one, with its name and nodes.
        Junction areas and perimeters, where the card has them, are scaled
        so that the multiplier times each keeps the drawn value."""
        drawn_multiplier = float(fields.get("m", "1"))
        multiplier = float(fields["w"]) * drawn_multiplier / self.width
        junctions = "".join(f" {key}={float(fields[key]) * drawn_multiplier / multiplier:.9g}"
                            for key in JUNCTION_FIELDS if key in fields)
        return (f"{name} {' '.join(nodes)} {self.model} m={multiplier:.9g} w={self.width:g} l={fields['l']} "
                f"mult=1 sa=0.0 sb=0.0 sd=0.0{junctions}\n")


SUBSTITUTES = {substitute.name: substitute for substitute in (
    Substitute("wmin", f"esd_nfet_g5v0d10v5 at the bin's smallest width w = {ESD_WMIN:g} um with "
               f"m = {ESD_WIDTH:g}/{ESD_WMIN:g}, so that m w keeps the drawn {ESD_WIDTH:g} um",
               ESD_MODEL, ESD_WMIN),
    Substitute("nfet", f"the plain nfet_g5v0d10v5 of the same oxide at the drawn w = {ESD_WIDTH:g} um and "
               "l = 0.6 um", "sky130_fd_pr__nfet_g5v0d10v5", ESD_WIDTH),
)}
DEFAULT_SUBSTITUTE = "wmin"

# a 1 ns PAD edge each way, IN loaded with 5 fF, a 10 ps maximum step
PAD_EDGE = 1e-9
RISE_START = 2e-9
FALL_START = 12e-9
RUN_END = 22e-9
LOAD_FARADS = 5e-15
MAX_STEP = 10e-12


def kit_path(pattern, kit="sky130A", pdk_root=None) -> str:
    return _kit_file(_kit_root(kit, pdk_root), pattern.format(kit=kit))


def _fields(words) -> dict:
    return dict(word.lower().split("=", 1) for word in words if "=" in word)


def substitute_esd(text, substitute, where, expected=1) -> str:
    """Text of a netlist with each esd_nfet_g5v0d10v5 card narrower than the
    model's bin replaced by the substitute, whether the card is one line or
    continued over several. The netlist must hold exactly expected of them."""
    from fern.paths.spicetext import statements

    if substitute not in SUBSTITUTES:
        raise ValueError(f"ESD substitute {substitute!r} is not known, the substitutes are "
                         f"{', '.join(SUBSTITUTES)}")
    narrow = []
    for first, after, joined in statements(text):
        words = joined.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or words[5].lower() != ESD_MODEL:
            continue
        fields = _fields(words[6:])
        try:
            width = float(fields["w"])
            float(fields["l"])
        except (KeyError, ValueError):
            raise TechError(f"{where}: the {ESD_MODEL} card {words[0]} has no readable w and l") from None
        if width < ESD_WMIN:
            narrow.append((first, after, words, fields))
    if len(narrow) != expected:
        said = {1: "once", 2: "twice"}.get(expected, f"{expected} times")
        raise TechError(f"{where}: the input path's ESD nfet (an {ESD_MODEL} narrower than {ESD_WMIN:g} um) "
                        f"appears {len(narrow)} times, {said} was expected")
    chosen = SUBSTITUTES[substitute]
    lines = text.splitlines(keepends=True)
    for first, after, words, fields in reversed(narrow):
        replaced = f"* FERN substitute {substitute}: {chosen.text}\n" + chosen.card(words[0], words[1:5], fields)
        lines[first:after] = [replaced]
    return "".join(lines)


def gpio_netlist(run_dir, substitute=DEFAULT_SUBSTITUTE, kit="sky130A", pdk_root=None) -> Path:
    """The gpiov2's subcircuits from the kit's fd_io netlist with the input
    path's ESD nfet replaced, copied into run_dir, because the kit's own file
    stays as it is."""
    from fern.paths.spicetext import subckt_tree
    from fern.parasitics.spef import GPIO

    source = kit_path(NETLIST, kit, pdk_root)
    text = substitute_esd(subckt_tree(Path(source).read_text(), GPIO, source), substitute, source)
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    target = run_dir / f"sky130_fd_io_{substitute}.spice"
    target.write_text(text)
    return target


def input_deck(netlist, library, corner="tt", temp=25.0, vdd=1.8, vddio=3.3, title="", raw="gpio.raw") -> str:
    return ngspice.fill(DECK, title=title or Path(netlist).name, library=library, corner=corner, netlist=netlist,
                        temp=f"{temp:g}", vdd=f"{vdd:g}", vddio=f"{vddio:g}", rise_start=f"{RISE_START:.12g}",
                        rise_end=f"{RISE_START + PAD_EDGE:.12g}", fall_start=f"{FALL_START:.12g}",
                        fall_end=f"{FALL_START + PAD_EDGE:.12g}", load=f"{LOAD_FARADS:.12g}",
                        max_step=f"{MAX_STEP:.12g}", stop=f"{RUN_END:.12g}", raw=raw)


def pad_to_in(run_dir, substitute=DEFAULT_SUBSTITUTE, corner="tt", temp=25.0, vdd=1.8, vddio=3.3) -> dict:
    """PAD 50 % to IN 50 % delay of the gpiov2 input path, rising and falling,
    with one ESD substitute."""
    from fern.paths.waveform import delay

    run_dir = Path(run_dir)
    netlist = gpio_netlist(run_dir, substitute)
    # the kit's start-up file selects the compatibility mode its models need
    shutil.copyfile(kit_path(SPICEINIT), run_dir / ".spiceinit")
    deck = input_deck(netlist.name, kit_path(LIBRARY), corner, temp, vdd, vddio, f"ESD substitute {substitute}")
    raw = ngspice.run(deck, run_dir, "gpio", timeout=1800)
    return {"rise": delay(raw, "pad", "in", "rise", 0.0, vddio, far_swing=(0.0, vdd), until=FALL_START - PAD_EDGE),
            "fall": delay(raw, "pad", "in", "fall", 0.0, vddio, far_swing=(0.0, vdd), after=FALL_START - PAD_EDGE)}


def report_esd(out, run_root):
    from concurrent.futures import ProcessPoolExecutor

    from fern.markdown import table
    from fern.provenance import commit_of

    names = list(SUBSTITUTES)
    with ProcessPoolExecutor(max_workers=2) as pool:
        results = dict(zip(names, pool.map(pad_to_in, [Path(run_root) / name for name in names], names)))
    first, second = names
    rows = []
    for name in names:
        rows.append((name, SUBSTITUTES[name].text, f"{results[name]['rise'].value * 1e12:.3f}",
                     f"{results[name]['fall'].value * 1e12:.3f}"))
    moved = {edge: results[second][edge].value - results[first][edge].value for edge in ("rise", "fall")}
    lines = ["# ESD substitute of the gpiov2 input path", "",
             f"Made by `python -m fern.paths.gpio esd` at commit {commit_of()}, tt, 25 C, vdd 1.8 V, vddio 3.3 V, "
             f"the combined library's tt section. The input path's local ESD nfet esd_nfet_g5v0d10v5 is drawn "
             f"{ESD_WIDTH:g} um wide, below the model's only bin (from {ESD_WMIN:g} um), so ngspice refuses "
             f"the kit's netlist. Each run replaces that card in a copy of the netlist. PAD ramps 0 to 3.3 V "
             f"in {PAD_EDGE * 1e9:g} ns and back, IN is loaded with {LOAD_FARADS * 1e15:g} fF, and the "
             f"maximum step is {MAX_STEP * 1e12:g} ps. Delay runs from PAD's 50 % point (1.65 V) to IN's "
             f"(0.9 V).", ""]
    lines += table(("substitute", "device", "PAD to IN rise (ps)", "PAD to IN fall (ps)"), rows) + [""]
    lines += [f"FERN uses `{first}`. Against it, `{second}` moves the rising delay by {moved['rise'] * 1e12:+.3f} ps "
              f"and the falling one by {moved['fall'] * 1e12:+.3f} ps.", ""]
    lines += [f"- {name} {edge}: {results[name][edge].describe()}" for name in names for edge in ("rise", "fall")]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


def main(argv=None):
    from fern.common import single_thread_blas

    single_thread_blas()
    parser = argparse.ArgumentParser(prog="python -m fern.paths.gpio")
    parser.add_argument("study", choices=("esd",))
    parser.add_argument("--out", default="reports/esd_substitute.md")
    parser.add_argument("--runs", default="build/esd_substitute")
    args = parser.parse_args(argv)
    report_esd(args.out, args.runs)
    return 0


if __name__ == "__main__":
    sys.exit(main())
