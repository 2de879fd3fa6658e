import itertools
import os
import subprocess
import sys

_folders = itertools.count(1)


def report(verdict, name, detail=""):
    if detail:
        print(f"{verdict} {name}: {' '.join(str(detail).splitlines())}", flush=True)
    else:
        print(f"{verdict} {name}", flush=True)


# Run body and compare its result with expected.
def case(name, body, expected):
    try:
        result = body()
    except Exception as error:
        report("fail", name, f"error: {error!r}")
        return
    if result != expected:
        report("fail", name, f"got {result!r}, expected {expected!r}")
    else:
        report("pass", name)


# A case that is known to fail stays in the suite as a listed miss.
def miss(name, reason, body, expected):
    try:
        result = body()
    except Exception:
        result = None
    if result != expected:
        report("miss", name, reason)
    else:
        report("fail", name, "listed as a miss but passes now, move it to a case")


def temporary_folder():
    folder = os.path.join("build", "tests", f"tmp{os.getpid()}_{next(_folders)}")
    os.makedirs(folder, exist_ok=True)
    return folder


# A Python script run as a child, with its exit status and output lines
def run(*arguments):
    finished = subprocess.run([sys.executable, *arguments], stdout=subprocess.PIPE,
                              stderr=subprocess.STDOUT, text=True, timeout=300)
    return finished.returncode, finished.stdout.splitlines()


# Layout check
def layout(gds, tags, *options):
    return run("checks/layout", gds, tags, *options)


def passed(*lines):
    return 0, [*lines, "LAYOUT PASS"]


def failed(*lines):
    return 1, [*lines, "LAYOUT FAIL"]


def done():
    print("suite complete", flush=True)
