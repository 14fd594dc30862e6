from fern.tech import TechError


def statements(text) -> list[tuple[int, int, str]]:
    """(first line, line after the last, joined text) of every SPICE statement,
    with '+' continuation lines joined to the line above."""
    lines = text.splitlines()
    found = []
    for number, line in enumerate(lines):
        if line.startswith("+") and found:
            first, _, joined = found[-1]
            found[-1] = (first, number + 1, f"{joined} {line[1:].strip()}")
        else:
            found.append((number, number + 1, line.strip()))
    return found


def subckt_tree(text, top, where) -> str:
    """Text of subcircuit top and of every subcircuit that it instantiates,
    directly or further down, in the order of the file."""
    spans, calls, current = {}, {}, None
    for first, after, joined in statements(text):
        words = joined.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1:
            current = words[1].lower()
            if current in spans:
                raise TechError(f"{where}: subcircuit {words[1]} is defined twice")
            spans[current] = [first, after]
            calls[current] = set()
        elif keyword.startswith(".ends") and current:
            spans[current][1] = after
            current = None
        elif current and keyword.startswith("x"):
            names = [word for word in words[1:] if "=" not in word]
            if names:
                calls[current].add(names[-1].lower())
    if top.lower() not in spans:
        raise TechError(f"{where}: subcircuit {top} is not defined")
    wanted, queue = set(), [top.lower()]
    while queue:
        name = queue.pop()
        if name in wanted or name not in spans:
            continue
        wanted.add(name)
        queue += calls[name]
    lines = text.splitlines(keepends=True)
    return "".join("".join(lines[first:after]) for first, after in sorted(spans[name] for name in wanted))
