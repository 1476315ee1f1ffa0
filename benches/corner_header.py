# ============================================================================
# corner_header.py       The typical corner's header for a bench's golden run
# ============================================================================
#
# A bench away from typical reruns the same mismatch draws at the typical
# corner. signoff writes one header a run; these functions turn the corner's
# header into the typical one and keep its seed and mismatch libraries, so
# that both runs draw the same devices.

import re

TYPICAL = [
    (r"(cornerMOS[lh]v\.lib mos_)[a-z]+(_mismatch)$", r"\1tt\2"),
    (r"(cornerRES\.lib res_)[a-z]+(_mismatch)$", r"\1typ\2"),
    (r"(cornerCAP\.lib cap_)[a-z]+(_mismatch)$", r"\1typ\2"),
    (r"(cornerHBT\.lib hbt_)[a-z]+(_mismatch)$", r"\1typ\2"),
    (r"(cornerDIO\.lib dio_)\w+$", r"\1tt"),
    (r"^\.temp .*$", ".temp 27"),
    (r"^\.param vdd=.*$", ".param vdd=1.2"),
    (r"^\.param vddd=.*$", ".param vddd=1.2"),
]


class HeaderError(Exception):
    pass


def typical_header(text):
    """The typical corner's header, with the seed and mismatch of the given one."""
    lines = text.splitlines()
    for pattern, replacement in TYPICAL:
        hits = [i for i, line in enumerate(lines) if re.search(pattern, line)]
        if not hits:
            raise HeaderError(f"header has no line matching {pattern}")
        for i in hits:
            lines[i] = re.sub(pattern, replacement, lines[i])
    if not any(line.startswith(".option seed=") for line in lines):
        raise HeaderError("header carries no seed")
    return "\n".join(lines) + "\n"


def fixed_seed(text, seed):
    """The header with its mismatch seed replaced."""
    header, count = re.subn(r"^\.option seed=\d+", f".option seed={seed}", text, flags=re.M)
    if count != 1:
        raise HeaderError(f"the header carries {count} seed lines, expected one")
    return header
