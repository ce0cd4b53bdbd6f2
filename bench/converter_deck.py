"""Whole-converter decks for command benches"""

import os
import re
import shutil
import subprocess

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)\s*$", re.IGNORECASE)
FAILURE = re.compile(r"\berror\b|failed|timestep too small|aborted", re.IGNORECASE)
GMIN_STEP = re.compile(r"(dynamic|true) gmin stepping failed", re.IGNORECASE)
OP_FOUND = re.compile(r"(source|gmin) stepping completed", re.IGNORECASE)


# Supply groups of the analog top, by instance name
SHARES = (("sampler", "xsampler"), ("ramp", "xramp"), ("comparator", "xcomparator"),
          ("schmitt", "xschmitt"), ("phase_sampler", "xphases"), ("control_buffers", "xb"))


class DeckError(RuntimeError):
    pass


def expand(path, seen=()):
    """Deck text with every project include inlined and $ROOT resolved."""
    if path in seen:
        raise DeckError(f"{path} includes itself")
    lines = []
    with open(path) as handle:
        for line in handle.read().splitlines():
            line = line.replace("$ROOT", ROOT)
            match = INCLUDE.match(line)
            if match and match.group(1).startswith(ROOT):
                lines.append(f"* from {os.path.relpath(match.group(1), ROOT)}")
                lines.extend(expand(match.group(1), seen + (path,)).splitlines())
            else:
                lines.append(line)
    return "\n".join(lines) + "\n"


def split_supplies(text, top="severn_ramp", supply="vdd"):
    """Deck text with each block of the analog top on its own zero-volt source from the top's supply.

    The sources are named vshare_GROUP inside the top, so the bench can read each group's
    current. Every instance of the top that reaches the supply must belong to a group.
    """
    lines = text.splitlines()
    starts = [i for i, line in enumerate(lines) if re.match(rf"\.subckt\s+{top}\b", line, re.IGNORECASE)]
    if len(starts) != 1:
        raise DeckError(f"the deck holds {len(starts)} definitions of {top}")
    start = starts[0]
    ends = [i for i in range(start + 1, len(lines)) if re.match(r"\.ends\b", lines[i], re.IGNORECASE)]
    if not ends:
        raise DeckError(f"{top} has no .ends")
    end = ends[0]

    # Join continued lines, so that every instance is one card
    cards, card = [], None
    for line in lines[start + 1:end]:
        if line.startswith("+") and card is not None:
            card += " " + line[1:].strip()
            continue
        if card is not None:
            cards.append(card)
        card = line
    if card is not None:
        cards.append(card)

    # Move each instance onto its group's supply node
    used = []
    for index, card in enumerate(cards):
        fields = card.split()
        if not fields or not fields[0].lower().startswith("x") or supply not in fields[1:]:
            continue
        group = next((name for name, prefix in SHARES if fields[0].lower().startswith(prefix)), None)
        if group is None:
            raise DeckError(f"{fields[0]} of {top} reaches {supply} but belongs to no supply group")
        cards[index] = " ".join([fields[0]] + [f"{supply}_{group}" if node == supply else node
                                               for node in fields[1:]])
        if group not in used:
            used.append(group)
    sources = [f"vshare_{group} {supply} {supply}_{group} 0" for group in used]
    return "\n".join(lines[:start + 1] + cards + sources + lines[end:]) + "\n"


def write_deck(source, folder, header, netlist, parameters=None, shares=False):
    """Assemble a run's deck in its folder: title, corner header, cells, then the bench.

    parameters replaces the value of each named .param line, which must occur once. shares puts
    each block of the analog top on its own supply source (split_supplies).
    """
    body = expand(source)
    if shares:
        body = split_supplies(body)
    title, rest = body.split("\n", 1)
    for name, value in (parameters or {}).items():
        rest, count = re.subn(rf"^\.param {name}=.*$", f".param {name}={value}", rest, flags=re.MULTILINE)
        if count != 1:
            raise DeckError(f"{os.path.basename(source)} has no single {name} parameter")
    os.makedirs(folder, exist_ok=True)
    deck = os.path.join(folder, os.path.basename(source))
    with open(deck, "w") as handle:
        handle.write(f"{title}\n.include {header}\n.include {netlist}\n{rest}")
    return deck


def start(deck, label):
    """Start ngspice on the deck in its own folder with the kit's start-up file."""
    if not os.environ.get("PDK_ROOT"):
        raise DeckError("PDK_ROOT is not set")
    folder = os.path.dirname(deck)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, PDK="ihp-sg13g2", TMPDIR="/tmp")
    print(f"{label}: simulating {os.path.basename(deck)} in {folder}", flush=True)
    log = open(os.path.join(folder, "ngspice.log"), "w")
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, env=environment,
                               stdout=log, stderr=subprocess.STDOUT, text=True)
    return process, log


def failures(text):
    """Failure lines of an ngspice log, each cut to its last 200 characters.

    ngspice writes its progress on the same line as a timestep failure, so the
    tail of the line holds the cause.
    """
    # Drop gmin stepping that failed only on the way to an operating point
    # that a later step (source stepping) found.
    lines = text.splitlines()
    found = [i for i, line in enumerate(lines) if OP_FOUND.search(line)]
    return [line.strip()[-200:] for i, line in enumerate(lines)
            if FAILURE.search(line) and not (GMIN_STEP.search(line) and any(j > i for j in found))]


def finish(process, log, label):
    """Wait for a run started by start; fail on any error in its log."""
    returncode = process.wait()
    log.close()
    with open(log.name) as handle:
        text = handle.read()
    failed = failures(text)
    if returncode != 0 or failed:
        raise DeckError(f"{label}: ngspice failed:\n" + "\n".join(failed[:20] or [text[-2000:]]))
    print(f"{label}: ngspice finished", flush=True)


def simulate(deck, label):
    """Run ngspice on the deck in its folder; fail on any error."""
    finish(*start(deck, label), label)
