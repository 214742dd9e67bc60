# ==============================================================================
# text.py  Heads, titles, tables and paragraphs of a page
# ==============================================================================

import math
import textwrap

from dapper.datasheets import GENERATOR

RULE  = ".. " + "=" * 78
WIDTH = 114
WORDS = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six", 7: "seven", 8: "eight", 9: "nine"}


def head(name, source):
    return [RULE, f".. {name}.rst  written by {GENERATOR} from {source}; do not edit", RULE, "",
            "=" * len(name), name, "=" * len(name), ""]


def title(words):
    return [words, "=" * len(words), ""]


def wrap(paragraph):
    return textwrap.wrap(paragraph, WIDTH) + [""]


def table(widths, header, rows):
    lines = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(str(w) for w in widths)}", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value}".rstrip() for value in row[1:]]
    return lines + [""]


def picture(name):
    lines = wrap(f"The picture below is drawn by KLayout from build/gds/{name}.gds, the GDS that Magic streams "
                 f"from the generated layout, with the kit's layer colours.")
    return lines + [f".. image:: {name}.png", f"   :alt: layout of {name}", ""]


def joined(lines):
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Figures in words
# ------------------------------------------------------------------------------

def number(value, digits=3):
    """Significant digits without an exponent."""
    return f"{float(f'{value:.{digits}g}'):g}"


def count(value):
    return WORDS.get(value, str(value))


def settling(row):
    value = float(row["settle_ns"])
    return f"{value * 1e3:.0f} ps" if math.isfinite(value) else "never"
