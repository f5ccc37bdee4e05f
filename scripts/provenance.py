# Provenance of generated files

import re

COMMIT = re.compile(r"\b[0-9a-f]{7,40}\b")
DRIVE = re.compile(r"^[A-Za-z]:[\\/]")


class ProvenanceError(ValueError):
    pass


def check_line(line):
    """Refuse a written line that names an absolute path, which would hold only on the machine that ran it."""
    for word in line.split():
        word = word.strip("()[],;:'\"")
        if word.startswith(("/", "~")) or DRIVE.match(word):
            raise ProvenanceError(f"{line!r} names the absolute path {word}")
    return line


def check_run(run):
    """Refuse a run name that is not one line, names no commit, or names an absolute path."""
    if "\n" in run or not run.strip():
        raise ProvenanceError("the run's name must be one non-empty line")
    if not COMMIT.search(run):
        raise ProvenanceError(f"the run's name {run!r} names no commit (\"the CI run of commit abc1234\")")
    return check_line(run)


def stamp(run, target):
    """The end of every generated-by line: the run, naming its commit, and the make target."""
    return f"of {check_run(run)}, by make {target}"
