import itertools
import os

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


def done():
    print("suite complete", flush=True)
