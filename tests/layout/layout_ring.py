import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import harness
from harness import failed, layout, run

CASES = "tests/cases"
folder = harness.temporary_folder()


def drawn(name):
    return os.path.join(folder, name + ".gds")


def tags(name):
    return os.path.join(CASES, name + ".tags")


def open_ring(cell, box, kind="ptap", instead=""):
    line = f"ring {cell} {kind}: no closed {kind} ring around the placement at {box} um"
    return line + (f", it has a closed {instead} ring instead" if instead else "")


CORE = "0.000 0.000 2.000 3.000"

# Cases

harness.case("draws_cases", lambda: run(os.path.join(CASES, "ring_gds.py"), folder), (0, []))

harness.case("closed_ptap", lambda: layout(drawn("ring_closed_ptap"), tags("ring_core")),
             (0, ["ring core ptap: closed around 1 placement", "LAYOUT PASS"]))

harness.case("closed_ntap", lambda: layout(drawn("ring_closed_ntap"), tags("ring_core_ntap")),
             (0, ["ring core ntap: closed around 1 placement", "LAYOUT PASS"]))

harness.case("ntap_ring_tagged_ptap", lambda: layout(drawn("ring_closed_ntap"), tags("ring_core")),
             failed(open_ring("core", CORE, instead="ntap")))

harness.case("ptap_ring_tagged_ntap", lambda: layout(drawn("ring_closed_ptap"), tags("ring_core_ntap")),
             failed(open_ring("core", CORE, "ntap", instead="ptap")))

harness.case("ptap_in_nwell", lambda: layout(drawn("ring_ptap_in_nwell"), tags("ring_core")),
             failed(open_ring("core", CORE)))

# A hole equal to the box holds it, one grid step less does not.
harness.case("ring_touching_box", lambda: layout(drawn("ring_touching"), tags("ring_core")),
             (0, ["ring core ptap: closed around 1 placement", "LAYOUT PASS"]))

harness.case("ring_one_step_over_box", lambda: layout(drawn("ring_overlapping"), tags("ring_core")),
             failed(open_ring("core", CORE)))

harness.case("gap_one_step", lambda: layout(drawn("ring_gap"), tags("ring_core")),
             failed(open_ring("core", CORE)))

harness.case("corner_only", lambda: layout(drawn("ring_corner_only"), tags("ring_core")),
             failed(open_ring("core", CORE)))

harness.case("poly_across", lambda: layout(drawn("ring_poly_across"), tags("ring_core")),
             failed(open_ring("core", CORE)))

harness.case("first_missing", lambda: layout(drawn("ring_first_missing"), tags("ring_two")),
             failed(open_ring("left", CORE), "ring right ptap: closed around 1 placement"))

harness.case("second_missing", lambda: layout(drawn("ring_second_missing"), tags("ring_two")),
             failed("ring left ptap: closed around 1 placement",
                    open_ring("right", "5.000 0.000 7.000 3.000")))

harness.case("nested", lambda: layout(drawn("ring_nested"), tags("ring_core")),
             (0, ["ring core ptap: closed around 4 placements", "LAYOUT PASS"]))

harness.case("nested_one_missing", lambda: layout(drawn("ring_nested_one_missing"), tags("ring_core")),
             failed(open_ring("core", "4.000 11.000 6.000 14.000")))

harness.case("not_placed", lambda: layout(drawn("ring_unplaced"), tags("ring_spare"), "--top", "top"),
             failed("ring core ptap: closed around 1 placement", "ring spare ptap: spare is not placed under top"))

harness.case("not_in_gds", lambda: layout(drawn("ring_closed_ptap"), tags("ring_two")),
             failed("ring left ptap: the GDS has no cell left", "ring right ptap: the GDS has no cell right"))

harness.case("top_absent", lambda: layout(drawn("ring_closed_ptap"), tags("ring_core"), "--top", "block"),
             failed(f"layout: the GDS {drawn('ring_closed_ptap')} has no cell block for --top"))

harness.case("two_tops", lambda: layout(drawn("ring_unplaced"), tags("ring_spare")),
             failed(f"layout: the GDS {drawn('ring_unplaced')} has 2 top cells (spare, top), give --top"))

# Inputs

harness.case("gds_missing", lambda: layout(drawn("absent"), tags("ring_core")),
             failed(f"layout: the GDS {drawn('absent')} is missing"))

harness.case("gds_unreadable", lambda: layout(os.path.join(CASES, "ring_not_gds.gds"), tags("ring_core")),
             failed(f"layout: cannot read the GDS {CASES}/ring_not_gds.gds: "
                    f"Stream has unknown format: {CASES}/ring_not_gds.gds in Layout.read"))

harness.case("tags_missing", lambda: layout(drawn("ring_closed_ptap"), tags("absent")),
             failed(f"layout: cannot read the tag list {tags('absent')}: No such file or directory"))

harness.case("tags_not_text", lambda: layout(drawn("ring_closed_ptap"), drawn("ring_closed_ptap")),
             failed(f"layout: cannot read the tag list {drawn('ring_closed_ptap')}: it is not UTF-8 text"))

harness.case("tags_field_count", lambda: layout(drawn("ring_closed_ptap"), tags("ring_fields")),
             failed(f"layout: {tags('ring_fields')} line 1: expected CELL TYPE, got \"core\"",
                    f"layout: {tags('ring_fields')} line 3: expected CELL TYPE, got \"core ptap extra\""))

harness.case("tags_unknown_type", lambda: layout(drawn("ring_closed_ptap"), tags("ring_type")),
             failed(f"layout: {tags('ring_type')} line 1: unknown type \"pwell\" for core, expected one of ptap, ntap"))

harness.case("tags_shield", lambda: layout(drawn("ring_closed_ptap"), tags("ring_shield")),
             failed(f"layout: {tags('ring_shield')} line 1: unknown type \"shield\" for core, expected one of ptap, ntap"))

harness.case("tags_repeated", lambda: layout(drawn("ring_closed_ptap"), tags("ring_repeat")),
             failed(f"layout: {tags('ring_repeat')} line 2: core ptap repeats line 1"))

harness.case("tags_empty", lambda: layout(drawn("ring_closed_ptap"), tags("ring_empty")),
             failed(f"layout: the tag list {tags('ring_empty')} holds no tags"))

harness.case("arguments_missing", lambda: layout(drawn("ring_closed_ptap"), "--top"),
             failed("layout: argument --top: expected one argument"))

harness.done()
