"""Column count of latch, flop and clock driver"""
from __future__ import annotations

import argparse
import math
import random
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
INPUTS = ROOT / "benches/columns"
REPORT = ROOT / "reports/columns.md"
COMMAND = "python3 benches/columns.py"
SEED = 14
# Annealing: start and end temperature in X, and the weight of total row length against width
HOT, COLD, LENGTH_WEIGHT = 0.2, 0.005, 0.1

# Geometry in nm: column pitch, Activ pulled back beside a gate, node separation
PITCH = 510
GATE_SIDE = 65
SEPARATION = 2000
FINGER = {"n": (300, 700), "p": (300, 970)}
MODELS = {"sg13_lv_nmos": "n", "sg13_lv_pmos": "p"}
LENGTH = 130
SUPPLIES = ("VDD", "VSS")

# Rows bottom to top: name, device kind and the Activ span (y0, y1) of a finger w wide
ROWS = (("lower NMOS", "n", lambda w: (735, 735 + w)),
        ("lower PMOS", "p", lambda w: (3300 - w, 3300)),
        ("upper PMOS", "p", lambda w: (4260, 4260 + w)),
        ("upper NMOS", "n", lambda w: (6825 - w, 6825)))
ROWS_OF = {"n": (0, 3), "p": (1, 2)}


class CountError(Exception):
    """An input that can't be read, or a placement that breaks a rule; the message says which."""


@dataclass(frozen=True)
class Device:
    name: str
    kind: str
    left: str
    right: str
    width: int


@dataclass(frozen=True)
class Cell:
    name: str
    cdl: Path
    pairs: Path
    budget: int
    steps: int
    runs: int


CELLS = (
    Cell("dhs_latch_dice", ROOT / "cells/dhs_latch_dice/dhs_latch_dice.cdl",
         ROOT / "cells/dhs_latch_dice/dhs_latch_dice.pairs", 19, 20_000, 4),
    Cell("dhs_dffr_dice", INPUTS / "dhs_dffr_dice_46.cdl",
         ROOT / "cells/dhs_dffr_dice/dhs_dffr_dice.pairs", 25, 150_000, 6),
    Cell("dhs_clkdrv_sp", INPUTS / "dhs_clkdrv_sp.cdl", INPUTS / "dhs_clkdrv_sp.pairs", 31, 200_000, 2),
)


def nanometres(text: str) -> int:
    match = re.fullmatch(r"(\d+\.?\d*|\.\d+)([nu]?)", text)
    if not match:
        raise ValueError(text)
    value = float(match.group(1)) * {"n": 1, "u": 1000, "": 1e9}[match.group(2)]
    return round(value)


def read_cdl(path: Path) -> tuple[list[Device], set[str]]:
    """The fingers of every MOS device of the one subcircuit in path, and every net it names."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    devices, nets, inside = [], set(), None
    for number, line in enumerate(lines, 1):
        words = line.split()
        where = f"{path}:{number}"
        if not words or words[0].startswith("*"):
            continue
        head = words[0].upper()
        if head == ".SUBCKT" and inside is None and len(words) >= 2:
            inside = words[1]
            nets.update(word.upper() for word in words[2:])
            continue
        if head == ".ENDS" and inside:
            inside = ""
            continue
        if not (head.startswith("M") and inside and len(words) >= 6):
            raise CountError(f"{where}: unparsed line '{line.strip()}'")
        drain, _, source = (word.upper() for word in words[1:4])
        kind = MODELS.get(words[5])
        if kind is None:
            raise CountError(f"{where}: unknown model {words[5]} of {words[0]}")
        try:
            values = dict(word.lower().split("=", 1) for word in words[6:])
            width, length = nanometres(values["w"]), nanometres(values["l"])
            fingers = int(values.get("ng", "1")) * int(values.get("m", "1"))
        except (ValueError, KeyError) as error:
            raise CountError(f"{where}: no readable w, l, ng and m on {words[0]} ({error})") from None
        # Keep the gate at the contacted pitch: a longer gate needs its own columns.
        if length != LENGTH:
            raise CountError(f"{where}: {words[0]} has l = {length} nm, the columns hold only {LENGTH} nm")
        least, most = FINGER[kind]
        finger = width // fingers if fingers > 0 else 0
        if fingers < 1 or finger * fingers != width or finger % 10 or not least <= finger <= most:
            raise CountError(f"{where}: {words[0]} has fingers of {width / max(fingers, 1):g} nm; "
                             f"a {kind.upper()}MOS finger must be {least} to {most} nm on the 10 nm grid")
        if any(d.name.split(".")[0] == words[0].upper() for d in devices):
            raise CountError(f"{where}: {words[0]} is named twice")
        nets.update((drain, source, words[2].upper()))
        for index in range(fingers):
            name = words[0].upper() + (f".{index + 1}" if fingers > 1 else "")
            devices.append(Device(name, kind, source, drain, finger))
    if inside is None or inside or not devices:
        raise CountError(f"{path}: no complete subcircuit with MOS devices")
    return devices, nets


def read_pairs(path: Path, nets: set[str]) -> list[tuple[str, str]]:
    """Pairs of nets held apart, two a line, '#' starting a comment."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise CountError(f"cannot read {path}: {error.strerror}") from None
    pairs = []
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].upper().split()
        if not words:
            continue
        if len(words) != 2 or words[0] == words[1]:
            raise CountError(f"{path}:{number}: a pair line must name two different nets: '{line.strip()}'")
        for net in words:
            if net in SUPPLIES or net not in nets:
                raise CountError(f"{path}:{number}: {net} is {'a supply' if net in SUPPLIES else 'no net of the cell'}")
        pairs.append((words[0], words[1]))
    if not pairs:
        raise CountError(f"{path}: no pairs")
    return pairs


def device_bound(devices: list[Device]) -> int:
    """Width that the busier row of each kind needs with all its fingers in one chain."""
    return max(math.ceil(sum(d.kind == kind for d in devices) / 2) + 3 for kind in ROWS_OF)


def pair_bound(devices: list[Device], pairs) -> int:
    """Width that the largest set of mutually paired nets with PMOS diffusion needs.

    Across the facing PMOS rows the gap is 0.96 um whatever the widths, so two such columns closer than
    `step` columns always break the separation, and k nets take (k - 1) * step + 1 columns."""
    facing = ROWS[2][2](0)[0] - ROWS[1][2](0)[1]
    step = next(k for k in range(1, 100) if math.hypot((k - 1) * PITCH + 2 * GATE_SIDE, facing) >= SEPARATION)
    joined = {frozenset(pair) for pair in pairs}
    nets = sorted({net for d in devices if d.kind == "p" for net in (d.left, d.right)} & set().union(*joined))

    def largest(candidates, chosen):
        best = chosen
        for index, net in enumerate(candidates):
            found = largest([other for other in candidates[index + 1:] if frozenset((net, other)) in joined],
                            chosen + [net])
            best = found if len(found) > len(best) else best
        return best

    return (len(largest(nets, [])) - 1) * step + 3


# Rows as chains: (first column, [net, device, net, device, net ...]), the text form the report prints

def diffusion(row: int, chains, devices: dict[str, Device]) -> dict[int, tuple[str, int, bool, bool]]:
    """Column -> (net, Activ width, gate on its left, gate on its right) of one row; raises on a broken chain."""
    found = {}
    name = ROWS[row][0]
    for start, tokens in chains:
        if len(tokens) < 3 or len(tokens) % 2 == 0:
            raise CountError(f"{name}: chain at column {start} is not net, device, net ...")
        for index in range(1, len(tokens), 2):
            left, device, right = tokens[index - 1], devices.get(tokens[index]), tokens[index + 1]
            if device is None or device.kind != ROWS[row][1]:
                raise CountError(f"{name}: {tokens[index]} is no {ROWS[row][1].upper()}MOS device of the cell")
            if sorted((left, right)) != sorted((device.left, device.right)):
                raise CountError(f"{name}: {device.name} joins {device.left} and {device.right}, "
                                 f"not {left} and {right}")
            column = start + index // 2
            net, width, gate_left, _ = found.get(column, (left, 0, False, False))
            found[column] = (net, max(width, device.width), gate_left, True)
            found[column + 1] = (right, device.width, True, False)
    return found


def rectangle(row: int, column: int, width: int, gate_left: bool, gate_right: bool):
    y0, y1 = ROWS[row][2](width)
    return (column * PITCH + GATE_SIDE * gate_left, y0, (column + 1) * PITCH - GATE_SIDE * gate_right, y1)


def distance(a, b) -> float:
    dx = max(0, b[0] - a[2], a[0] - b[2])
    dy = max(0, b[1] - a[3], a[1] - b[3])
    return math.hypot(dx, dy)


def closest(placement, devices: dict[str, Device], pairs) -> tuple[float, tuple[str, str]]:
    """Least distance (nm) between the diffusion of the two nets of any pair, and that pair."""
    paired = {net for pair in pairs for net in pair}
    shapes: dict[str, list] = {}
    for row, chains in enumerate(placement):
        for column, (net, width, gate_left, gate_right) in diffusion(row, chains, devices).items():
            if net in paired:
                shapes.setdefault(net, []).append(rectangle(row, column, width, gate_left, gate_right))
    least = (math.inf, pairs[0])
    for a, b in pairs:
        for one in shapes.get(a, ()):
            for other in shapes.get(b, ()):
                least = min(least, (distance(one, other), (a, b)))
    return least


def check(placement, width: int, devices: list[Device], pairs) -> list[str]:
    """Every rule that the placement breaks at this width; empty when it holds."""
    by_name = {d.name: d for d in devices}
    problems, placed = [], []
    for row, chains in enumerate(placement):
        name = ROWS[row][0]
        try:
            used = diffusion(row, chains, by_name)
        except CountError as error:
            problems.append(str(error))
            continue
        placed += [token for _, tokens in chains for token in tokens[1::2]]
        spans = sorted((start, start + len(tokens) // 2) for start, tokens in chains)
        for (_, end), (start, _) in zip(spans, spans[1:]):
            if start <= end + 1:
                problems.append(f"{name}: chains at columns {end} and {start} leave no empty column")
        if used and (min(used) < 1 or max(used) > width - 2):
            problems.append(f"{name}: columns {min(used)} to {max(used)} do not fit between the boundaries "
                            f"of a {width} X row")
    missing = sorted(set(by_name) - set(placed))
    twice = sorted({name for name in placed if placed.count(name) > 1})
    if missing or twice:
        problems.append(f"devices missing {missing or 'none'}, placed twice {twice or 'none'}")
    if not problems:
        least, (a, b) = closest(placement, by_name, pairs)
        if least < SEPARATION:
            problems.append(f"{a} and {b} are {least / 1000:.3f} um apart, under {SEPARATION / 1000:.1f} um")
    return problems


# Search state: per row a list of device indices, -1 standing for one more empty column, and per device
# whether its ends are swapped. The decoder reads the rows in step, always from the row that has reached
# the fewest columns, and pushes a new chain right until its columns clear every pair, so every state
# it reads is a legal placement and the search needs no penalty.

class Search:
    def __init__(self, devices: list[Device], pairs, rng: random.Random):
        self.devices, self.rng = devices, rng
        self.partners: dict[str, list[str]] = {}
        for a, b in pairs:
            self.partners.setdefault(a, []).append(b)
            self.partners.setdefault(b, []).append(a)
        self.neighbours = [[other for other, device in enumerate(devices) if other != index
                            and device.kind == devices[index].kind
                            and {device.left, device.right} & {devices[index].left, devices[index].right}]
                           for index in range(len(devices))]
        for device in devices:
            if device.right in self.partners.get(device.left, ()):
                raise CountError(f"{device.name} joins the paired nets {device.left} and {device.right}")
        self.rows, self.flips = [[] for _ in ROWS], [False] * len(devices)
        self.start()

    def start(self):
        """Grow chains from random devices over shared nets, and split each kind's chains between its rows."""
        rng, devices, flips = self.rng, self.devices, self.flips
        order = list(range(len(devices)))
        rng.shuffle(order)
        unused = set(order)
        sequences = {kind: [] for kind in ROWS_OF}
        for first in order:
            if first not in unused:
                continue
            unused.discard(first)
            chain = [first]

            # grow the right end, then turn the chain round and grow the other end
            for _ in range(2):
                tail = chain[-1]
                end = devices[tail].left if flips[tail] else devices[tail].right
                while True:
                    found = [other for other in self.neighbours[tail] if other in unused
                             and end in (devices[other].left, devices[other].right)]
                    if not found:
                        break
                    tail = rng.choice(found)
                    unused.discard(tail)
                    flips[tail] = devices[tail].left != end
                    end = devices[tail].left if flips[tail] else devices[tail].right
                    chain.append(tail)
                chain.reverse()
                for item in chain:
                    flips[item] ^= True
            sequences[devices[first].kind] += chain
        for kind, sequence in sequences.items():
            half = (len(sequence) + 1) // 2
            lower, upper = ROWS_OF[kind]
            self.rows[lower], self.rows[upper] = sequence[:half], sequence[half:]

    def clear(self, net: str, box, placed) -> bool:
        x0, y0, x1, y1 = box
        for partner in self.partners[net]:
            for bx0, by0, bx1, by1 in placed.get(partner, ()):
                dx = bx0 - x1 if bx0 > x1 else x0 - bx1 if x0 > bx1 else 0
                if dx >= SEPARATION:
                    continue
                dy = by0 - y1 if by0 > y1 else y0 - by1 if y0 > by1 else 0
                if dy < SEPARATION and dx * dx + dy * dy < SEPARATION ** 2:
                    return False
        return True

    def decode(self, chains=None) -> tuple[int, int]:
        """Width in X and total length of the rows that the state reads as; fills chains if given."""
        rows, partners, count = self.rows, self.partners, len(self.rows)
        taken, free, last = [0] * count, [1] * count, [0] * count
        end, net, width, box = [None] * count, [None] * count, [0] * count, [None] * count
        placed: dict[str, list] = {}
        while True:
            row, head = None, None
            for index in range(count):
                if taken[index] < len(rows[index]):
                    column = free[index] if end[index] is None else end[index] + 1
                    if head is None or column < head:
                        row, head = index, column
            if row is None:
                break
            item = rows[row][taken[row]]
            taken[row] += 1
            if item < 0:
                free[row] = free[row] + 1 if end[row] is None else end[row] + 3
                end[row] = None
                continue
            device = self.devices[item]
            left, right = (device.right, device.left) if self.flips[item] else (device.left, device.right)

            # continue the open chain where the nets meet and both columns stay clear
            if end[row] is not None and net[row] == left:
                column = end[row]
                shared = rectangle(row, column, max(width[row], device.width), True, True)
                after = rectangle(row, column + 1, device.width, True, False)
                if (left not in partners or self.clear(left, shared, placed)) and \
                        (right not in partners or self.clear(right, after, placed)):
                    if box[row] is not None:
                        box[row][:] = shared
                    box[row] = None
                    if right in partners:
                        box[row] = list(after)
                        placed.setdefault(right, []).append(box[row])
                    if chains is not None:
                        chains[row][-1][1].extend((device.name, right))
                    end[row] = last[row] = column + 1
                    net[row], width[row] = right, device.width
                    continue

            # start a chain at the first column that clears every pair
            column = free[row] if end[row] is None else end[row] + 2
            while True:
                first = rectangle(row, column, device.width, False, True)
                second = rectangle(row, column + 1, device.width, True, False)
                if (left not in partners or self.clear(left, first, placed)) and \
                        (right not in partners or self.clear(right, second, placed)):
                    break
                column += 1
            if left in partners:
                placed.setdefault(left, []).append(list(first))
            box[row] = None
            if right in partners:
                box[row] = list(second)
                placed.setdefault(right, []).append(box[row])
            if chains is not None:
                chains[row].append((column, [left, device.name, right]))
            end[row] = last[row] = column + 1
            net[row], width[row] = right, device.width
        return max(last) + 2, sum(last)

    def placement(self):
        chains = [[] for _ in ROWS]
        self.decode(chains)
        return chains

    def move(self) -> bool:
        """Change the state at random; False if nothing changed."""
        rng, rows, flips = self.rng, self.rows, self.flips
        choice = rng.random()
        row = rng.randrange(len(rows))
        items = rows[row]
        if choice < 0.1:
            items.insert(rng.randint(0, len(items)), -1)
            return True
        if choice < 0.2:
            gaps = [index for index, item in enumerate(items) if item < 0]
            if gaps:
                items.pop(rng.choice(gaps))
            return bool(gaps)
        if choice < 0.35:
            one, other = rng.randrange(len(self.devices)), rng.randrange(len(self.devices))
            if one == other or self.devices[one].kind != self.devices[other].kind:
                return False
            home, there = (next(items for items in rows if item in items) for item in (one, other))
            first, second = home.index(one), there.index(other)
            home[first], there[second] = other, one
            if rng.random() < 0.5:
                flips[one] ^= True
                flips[other] ^= True
            return True
        if choice < 0.45:
            item = rng.randrange(len(self.devices))
            other = rng.choice(self.neighbours[item] or [item])
            home = next(items for items in rows if item in items)
            home.remove(item)
            there = next(items for items in rows if other in items) if other != item else home
            index = there.index(other) if other in there else len(there)
            device, near = self.devices[item], self.devices[other]
            near_left = near.right if flips[other] else near.left
            if near_left in (device.left, device.right):
                there.insert(index, item)
                flips[item] = device.right != near_left
            else:
                there.insert(index + 1, item)
                flips[item] = device.left != (near.left if flips[other] else near.right)
            return True
        if not items:
            return False
        if choice < 0.55:
            item = items[rng.randrange(len(items))]
            if item >= 0:
                flips[item] ^= True
            return item >= 0
        if choice < 0.7:
            start = rng.randrange(len(items))
            stop = min(len(items), start + rng.randint(2, 8))
            items[start:stop] = items[start:stop][::-1]
            for item in items[start:stop]:
                if item >= 0:
                    flips[item] ^= True
            return True
        start = rng.randrange(len(items))
        block = items[start:start + (1 if choice < 0.9 else rng.randint(2, 6))]
        kinds = {self.devices[item].kind for item in block if item >= 0}
        if len(kinds) != 1:
            return False
        target = rows[rng.choice(ROWS_OF[kinds.pop()])]
        del items[start:start + len(block)]
        target[rng.randint(0, len(target)):0] = block
        return True


def anneal(devices: list[Device], pairs, steps: int, rng: random.Random, report=None):
    """Least width found in one annealing run, with its placement."""
    search = Search(devices, pairs, rng)
    width, total = search.decode()
    cost = width + LENGTH_WEIGHT * total
    best = (width, search.placement())
    for step in range(1, steps + 1):
        temperature = HOT * (COLD / HOT) ** (step / steps)
        saved = [list(items) for items in search.rows], list(search.flips)
        if search.move():
            width, total = search.decode()
            trial = width + LENGTH_WEIGHT * total
            if trial <= cost or rng.random() < math.exp((cost - trial) / temperature):
                cost = trial
                if width < best[0]:
                    best = (width, search.placement())
            else:
                search.rows, search.flips = saved
        if report and step % max(1, steps // 5) == 0:
            report(step, best[0])
    return best


def least(found):
    """The narrowest of (width, placement) results, ties broken by the placement's text, so order never matters."""
    if not found:
        raise CountError("no placement to choose from")
    return min(found, key=lambda item: (item[0], repr(item[1])))


def count(cell: Cell, log=print) -> dict:
    """Least width found for one cell over its runs, with the placement, bounds and closest pair."""
    devices, nets = read_cdl(cell.cdl)
    pairs = read_pairs(cell.pairs, nets)
    log(f"{cell.name}: {len(devices)} fingers, {len(pairs)} pairs, {cell.runs} runs of {cell.steps:,} steps")
    started = time.process_time()
    results = []
    for run in range(cell.runs):
        rng = random.Random(f"{SEED}:{cell.name}:{run}")
        results.append(anneal(devices, pairs, cell.steps, rng,
                              lambda step, width: log(f"  run {run + 1}, step {step:,}: least width {width} X")))
    width, placement = least(results)
    problems = check(placement, width, devices, pairs)
    if problems:
        raise CountError(f"{cell.name}: the search's placement fails the check: {'; '.join(problems)}")
    gap, pair = closest(placement, {d.name: d for d in devices}, pairs)
    return {"cell": cell, "devices": devices, "width": width, "placement": placement, "gap": gap, "pair": pair,
            "device_bound": device_bound(devices), "pair_bound": pair_bound(devices, pairs),
            "widths": [found for found, _ in results], "seconds": time.process_time() - started}


def commit() -> str:
    def git(*words):
        return subprocess.run(["git", *words], cwd=ROOT, capture_output=True, text=True, check=True).stdout.strip()
    try:
        head = git("rev-parse", "--short", "HEAD")
        dirty = git("status", "--porcelain", "--", "benches/columns.py", "benches/columns",
                    *(str(cell.cdl.relative_to(ROOT)) for cell in CELLS),
                    *(str(cell.pairs.relative_to(ROOT)) for cell in CELLS))
    except (OSError, subprocess.CalledProcessError) as error:
        raise CountError(f"cannot read the commit: {error}") from None
    return head + (", with the script or its inputs changed since" if dirty else "")


def report(results: list[dict]) -> str:
    lines = [
        f"<!-- Generated by benches/columns.py (`{COMMAND}`) at commit {commit()}. Do not edit. -->",
        "# Column count of the latch, the flop and the clock driver",
        "",
        "The count places every MOS finger of a cell in the four device rows of the slice, on columns of "
        "X = 0.51 um, and finds the least cell width W at which all of them fit while every sensitive pair "
        "keeps its separation. Neighbouring devices that share a source/drain net share its column, so a chain "
        "of k devices takes k + 1 columns. Two chains in one row are at least one empty column apart, and "
        "columns 0 and W - 1 of every row are row boundaries without diffusion. Every finger is placed on its "
        "own, in either row of its kind, and no column is spent on gate contacts or wiring.",
        "",
        "The Activ of a column is X wide, less 0.065 um on each side that has a gate, and as tall as the widest "
        "finger that touches it. A finger w wide spans these heights (um) in its row:",
        "",
        "| row | kind | bottom edge | top edge |",
        "|---|---|---|---|",
        "| upper NMOS | NMOS | 6.825 - w | 6.825 |",
        "| upper PMOS | PMOS | 4.260 | 4.260 + w |",
        "| lower PMOS | PMOS | 3.300 - w | 3.300 |",
        "| lower NMOS | NMOS | 0.735 | 0.735 + w |",
        "",
        "NMOS fingers are 0.30 to 0.70 um wide and PMOS fingers 0.30 to 0.97 um. For every pair in the cell's "
        "pair list, each diffusion column on one net must lie at least 2.0 um from each diffusion column on the "
        "other, edge to edge. In one row, and across the two facing PMOS rows, this puts the two nets five "
        "columns apart. Between the NMOS and PMOS rows of one half the widths decide it.",
        "",
        "## Results",
        "",
        "| cell | fingers (N, P) | least width found | lower bound, devices | lower bound, pairs | budget | "
        "closest pair |",
        "|---|---|---|---:|---:|---:|---|",
    ]
    for result in results:
        cell, devices = result["cell"], result["devices"]
        nmos = sum(d.kind == "n" for d in devices)
        width = result["width"]
        lines.append(f"| `{cell.name}` | {len(devices)} ({nmos}, {len(devices) - nmos}) | {width} X "
                     f"({width * PITCH / 1000:.2f} um) | {result['device_bound']} X | {result['pair_bound']} X | "
                     f"{cell.budget} X | {' / '.join(result['pair'])}, {result['gap'] / 1000:.3f} um |")
    lines += [
        "",
        "The widths are unrouted placements of diffusion only. The search is a bounded heuristic, so the least "
        "width found is an upper bound on the true least width of the model, never a proof that no narrower "
        "placement exists. Two lower bounds hold for every placement. The device bound puts half of each "
        "kind's fingers in one row as a single chain, between the two boundaries. The pair bound takes the "
        "largest set of mutually paired nets that all have PMOS diffusion, whose columns in the two PMOS rows "
        "must be five columns apart one after the other. Where a lower bound meets the width found, the count "
        "is exact.",
        "",
        "The budgets are the first split of the bank's columns in the architecture's section 2 (Cells and pins). "
        "In the design review's finding B4 (Review of the change for the bank's budgets) the same 46-device "
        "flop, on templates that keep their own contact columns, counted to at least 25 X with its 0.97 um "
        "writers in one finger and 27 X with 1.0 um writers in two, and randomised placements reached 28 X and "
        "30 X. The latch fitted 19 X there, with 18 X as its floor.",
    ]
    for result in results:
        cell, devices = result["cell"], result["devices"]
        if result["device_bound"] > cell.budget:
            counts = [sum(d.kind == kind for d in devices) for kind in ROWS_OF]
            named = len({d.name.split(".")[0] for d in devices})
            lines += ["", f"Note that `{cell.name}` is over its budget of {cell.budget} X on its device bound of "
                      f"{result['device_bound']} X alone, before any pair is kept apart. Its {named} devices take "
                      f"{len(devices)} fingers ({counts[0]} NMOS, {counts[1]} PMOS), so the busier row of a kind "
                      f"holds at least {math.ceil(max(counts) / 2)} of them."]
    lines += [
        "",
        "| cell | runs | steps a run | least width of each run |",
        "|---|---:|---:|---|",
    ]
    for result in results:
        cell = result["cell"]
        lines.append(f"| `{cell.name}` | {cell.runs} | {cell.steps:,} | "
                     f"{', '.join(f'{width} X' for width in result['widths'])} |")
    lines += [
        "",
        "## Running the count",
        "",
        f"You write this page with `{COMMAND}` from the project's root, and print it without writing with "
        "`--check`. The script reports each run's progress on stderr and ends with the CPU time it took. The "
        "seed and the number of steps are fixed, so a rerun at the same commit writes the same page. The count "
        "fails, and writes nothing, on a CDL line it can't parse, a finger outside its row's widths, a missing "
        "file, or a pair that names a supply or a net the cell lacks.",
        "",
        "It reads the latch's own CDL and pair list. The flop is `benches/columns/dhs_dffr_dice_46.cdl`, the "
        "flop's CDL with a PMOS on CK0 between S0 and its ring PMOS, one on CK1 between S2 and its ring PMOS, "
        "and the slave writers' PMOS at 0.97 um, read with the flop's own pair list. The clock driver is the "
        "draft device list `benches/columns/dhs_clkdrv_sp.cdl` with its pair list beside it, sized from the "
        "kit's standard cells. The cell's own CDL comes with its issue.",
        "",
        "## Placements",
        "",
        "Each line is one chain, read left to right as net, device, net, after the first column that it "
        "takes. Rows are listed from the top of the slice. A finger of a multi-finger device carries its "
        "number after a dot.",
    ]
    for result in results:
        cell = result["cell"]
        lines += ["", f"### `{cell.name}`, {result['width']} X", "", "```"]
        for row in reversed(range(len(ROWS))):
            for start, tokens in result["placement"][row]:
                lines.append(f"{ROWS[row][0]:<11} {start:>3}  {' '.join(tokens)}")
        lines.append("```")
    return "\n".join(lines) + "\n"


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description="Count the least column width of the latch, flop and clock driver.")
    parser.add_argument("--check", action="store_true", help="print the report instead of writing it")
    args = parser.parse_args(argv)
    started = time.process_time()

    def log(text):
        print(text, file=sys.stderr, flush=True)

    try:
        results = [count(cell, log) for cell in CELLS]
        text = report(results)
    except CountError as error:
        log(f"columns: {error}")
        return 1
    if args.check:
        print(text, end="")
    else:
        REPORT.write_text(text)
        log(f"wrote {REPORT.relative_to(ROOT)}")
    for result in results:
        cell = result["cell"]
        log(f"{cell.name}: {result['width']} X found, lower bounds {result['device_bound']} X and "
            f"{result['pair_bound']} X, budget {cell.budget} X; {cell.runs * cell.steps:,} steps "
            f"in {result['seconds']:.0f} s")
    log(f"{time.process_time() - started:.0f} s of CPU time in all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
