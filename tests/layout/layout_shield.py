import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
import harness
from harness import failed, layout, passed, run

CASES = "tests/cases"
folder = harness.temporary_folder()


def drawn(name):
    return os.path.join(folder, name + ".gds")


def tags(name):
    return os.path.join(folder, name + ".tags")


def short(net, figure, layers="metal5 metal4"):
    return f"shield {net} {layers}: cover {figure} is under the limit of 95%"


# Cases

harness.case("draws_cases", lambda: run(os.path.join(CASES, "shield_gds.py"), folder), (0, []))

harness.case("over_95", lambda: layout(drawn("shield_over_95"), tags("shield_over")),
             passed("shield B10 metal5 metal4: cover 95.0%"))

harness.case("over_short", lambda: layout(drawn("shield_over_short"), tags("shield_over")),
             failed(short("B10", "94.9%")))

harness.case("beside_95", lambda: layout(drawn("shield_beside_95"), tags("shield_beside")),
             passed("shield B10 metal2 metal2: cover 95.0%"))

harness.case("beside_short", lambda: layout(drawn("shield_beside_short"), tags("shield_beside")),
             failed(short("B10", "94.9%", "metal2 metal2")))

# A strip on one side reaches no further than the ends of the route.
harness.case("beside_one_side", lambda: layout(drawn("shield_beside_one_side"), tags("shield_beside")),
             failed(short("B10", "49.7%", "metal2 metal2")))

harness.case("first_short", lambda: layout(drawn("shield_first_short"), tags("shield_two")),
             failed(short("B9", "94.9%"), "shield B10 metal5 metal4: cover 100.0%"))

harness.case("second_short", lambda: layout(drawn("shield_second_short"), tags("shield_two")),
             failed("shield B9 metal5 metal4: cover 100.0%", short("B10", "94.9%")))

# A strap of the route's own net over it, reached through a via, is no
# shield.
harness.case("own_strap", lambda: layout(drawn("shield_own_strap"), tags("shield_over")),
             failed(short("B10", "0.0%")))

harness.case("nested_port", lambda: layout(drawn("shield_nested"), tags("shield_over")),
             passed("shield B10 metal5 metal4: cover 100.0%"))

harness.case("net_absent", lambda: layout(drawn("shield_over_95"), tags("shield_absent")),
             failed("shield B11 metal5 metal4: no metal4 shape holds a label B11"))

harness.case("label_off_route", lambda: layout(drawn("shield_label_off_route"), tags("shield_over")),
             failed("shield B10 metal5 metal4: no metal4 shape holds a label B10"))

harness.case("with_ring_line", lambda: layout(drawn("shield_over_95"), tags("shield_with_ring")),
             failed("ring core ptap: the GDS has no cell core", "shield B10 metal5 metal4: cover 95.0%"))

harness.miss("signal_beside",
             "the cover counts every other shape of the layer, so wires of another net beside the route "
             "pass as its shield",
             lambda: layout(drawn("shield_beside_signal"), tags("shield_beside")),
             failed(short("B10", "0.0%", "metal2 metal2")))

# Inputs

harness.case("gds_missing", lambda: layout(drawn("absent"), tags("shield_over")),
             failed(f"layout: the GDS {drawn('absent')} is missing"))

harness.case("tags_missing", lambda: layout(drawn("shield_over_95"), tags("absent")),
             failed(f"layout: cannot read the tag list {tags('absent')}: No such file or directory"))

harness.case("tags_field_count", lambda: layout(drawn("shield_over_95"), tags("shield_fields")),
             failed(f"layout: {tags('shield_fields')} line 2: expected NET shield SHIELD_LAYER ROUTE_LAYER, "
                    f"got \"B10 shield metal5\"",
                    f"layout: {tags('shield_fields')} line 3: expected NET shield SHIELD_LAYER ROUTE_LAYER, "
                    f"got \"B9 shield metal5 metal4 extra\""))

harness.case("tags_keyword", lambda: layout(drawn("shield_over_95"), tags("shield_keyword")),
             failed(f"layout: {tags('shield_keyword')} line 1: expected NET shield SHIELD_LAYER ROUTE_LAYER, "
                    f"got \"B10 shields metal5 metal4\""))

harness.case("tags_layer", lambda: layout(drawn("shield_over_95"), tags("shield_layer")),
             failed(f"layout: {tags('shield_layer')} line 1: unknown layer \"metal8\" for B10, "
                    f"expected one of metal1, metal2, metal3, metal4, metal5, metal6, metal7",
                    f"layout: {tags('shield_layer')} line 2: unknown layer \"poly\" for B9, "
                    f"expected one of metal1, metal2, metal3, metal4, metal5, metal6, metal7"))

harness.case("tags_repeated", lambda: layout(drawn("shield_over_95"), tags("shield_repeat")),
             failed(f"layout: {tags('shield_repeat')} line 2: B10 shield metal5 metal4 repeats line 1"))

harness.done()
