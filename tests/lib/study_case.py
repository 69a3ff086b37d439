"""The committed CI cases of the main job's studies (written by tests/cases/study_cases.tcl). Each
names, in a "# sources: FILE SHA256 ..." header line, the benches and drivers it was written from;
a case whose sources have changed since is stale and must be rewritten (make study-cases)."""
import hashlib
import os

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CASES = os.path.join(ROOT, "tests", "cases")


def is_case(path):
    """True for a file under tests/cases/ (a committed case, not a run of the study)."""
    return os.path.abspath(path).startswith(CASES + os.sep)


def stale_sources(path):
    """The sources of a case file that differ from the tree (missing or another sha256), or
    ["no sources header"] when it names none."""
    src = {}
    with open(path) as f:
        for line in f:
            if line.startswith("# sources:"):
                p = line.split()[2:]
                src = dict(zip(p[0::2], p[1::2]))
                break
    if not src:
        return ["no sources header"]
    stale = []
    for name, digest in src.items():
        full = os.path.join(ROOT, name)
        if not os.path.exists(full) or hashlib.sha256(open(full, "rb").read()).hexdigest() != digest:
            stale.append(name)
    return stale
