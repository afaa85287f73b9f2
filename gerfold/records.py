"""The tree's own records that several commands read: the pending list, the commit and file digests."""

import csv
import fnmatch
import hashlib
import math
import subprocess


class RecordError(Exception):
    pass


# PENDING LIST
def pending(path, prefix=""):
    """{key: reason} of the rows whose key starts with prefix, the prefix taken off, in the
    file's order. Every row of the file must give a reason."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or words[0].startswith("#"):
            continue
        if len(words) < 2:
            raise RecordError(f"{path}:{number}: {words[0]} gives no reason")
        if words[0].startswith(prefix):
            found[words[0][len(prefix):]] = words[1].strip()
    return found


def settle(items, listed, whole, name):
    """Marks the failed items that a pending row lists, and returns the rows that list nothing.

    A row can only be judged stale on a whole run, which the caller says.
    """
    used = set()
    for item in items:
        if item.ok:
            continue
        for pattern in listed:
            if fnmatch.fnmatchcase(name(item), pattern):
                item.listed = True
                used.add(pattern)
    return sorted(set(listed) - used) if whole else []


# SIGNOFF'S VALUES
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]


def values(path):
    """[(row, where, value, unit, netlist)] of signoff's values.csv, in its order."""
    try:
        with open(path, newline="") as handle:
            lines = list(csv.reader(handle))
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
    if not lines or lines[0] != VALUES_HEADER:
        raise RecordError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    found = []
    for number, line in enumerate(lines[1:], 2):
        where = f"{path}:{number}"
        if len(line) != len(VALUES_HEADER):
            raise RecordError(f"{where}: expected {len(VALUES_HEADER)} fields")
        row, place, text, unit, netlist = line
        try:
            value = float(text)
        except ValueError:
            raise RecordError(f"{where}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise RecordError(f"{where}: {text!r} is not finite")
        found.append((row, place, value, unit, netlist))
    return found


# TREE
def commit(root="."):
    """(commit, [paths where the work tree differs from it])."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        status = subprocess.run(["git", "status", "--porcelain"], cwd=root, capture_output=True,
                                text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise RecordError(f"can't name the commit ({error})") from None
    return head, [line[3:] for line in status.splitlines() if line.strip()]


def sha256(path):
    try:
        with open(path, "rb") as handle:
            return hashlib.sha256(handle.read()).hexdigest()
    except OSError as error:
        raise RecordError(f"{path}: {error.strerror}") from None
