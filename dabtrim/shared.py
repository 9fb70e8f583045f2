"""Results that two benches of one sign-off run both need, simulated once.

model_thd and agreement need the same block simulations at a corner, and the
agreement bench reads its transistor windows from the dc bench's transient.
Whichever bench reaches a corner first simulates and keeps the result under
build/ with a key made of everything that the simulation reads; the other
waits for it on a lock and takes it. A failed simulation keeps nothing, so the
next bench simulates again.
"""

import fcntl
import hashlib
import shutil
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STORE = ROOT / "build" / "shared"
# what a simulation reads besides its header and cells: decks, cells and this package
SOURCES = ("benches/*.sp", "benches/*.inc", "cells/*.spice", "dabtrim/*.py")


def cells_text(netlist):
    """The cells that signoff wrote for a run, less the comment lines that name the bench."""
    return "\n".join(line for line in Path(netlist).read_text().splitlines() if not line.lstrip().startswith("*"))


def key(header, netlist, *texts, root=ROOT):
    """A digest of the corner's header, the cells, the given texts and the project's sources."""
    digest = hashlib.sha256()
    for text in (Path(header).read_text(), cells_text(netlist), *texts):
        digest.update(text.encode() + b"\0")
    for pattern in SOURCES:
        for path in sorted(Path(root).glob(pattern)):
            digest.update(str(path.relative_to(root)).encode() + b"\0" + path.read_bytes() + b"\0")
    return digest.hexdigest()[:32]


@contextmanager
def kept(name, store=STORE):
    """Holds the lock of one result and gives its path, which exists once a bench has kept it."""
    store = Path(store)
    store.mkdir(parents=True, exist_ok=True)
    with open(store / f"{name}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        yield store / name


def keep(source, target):
    """Copies a finished result into the store in one step, so a half-written one is never read."""
    part = Path(target).with_name(Path(target).name + ".part")
    shutil.copyfile(source, part)
    part.rename(target)
