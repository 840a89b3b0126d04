# ============================================================================
# deck_tools.py  corners, deck templates and rst tables
# ============================================================================
import re
import textwrap
from dataclasses import dataclass
from pathlib import Path


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float


CORNERS = (
    Corner("typ_1p20V_25C",   "mos_tt", 1.20,  25),
    Corner("slow_1p08V_125C", "mos_ss", 1.08, 125),
)


def fill_deck(path, fields, error=ValueError):
    """Template text with every @FIELD@ replaced; a field left over raises error."""
    text = Path(path).read_text()
    for key, value in fields.items():
        text = text.replace(f"@{key}@", value)
    left = re.findall(r"@[A-Z_]+@", text)
    if left:
        raise error(f"{Path(path).name}: no value for {' '.join(sorted(set(left)))}")
    return text


def paragraph(text):
    return textwrap.wrap(text, 100) + [""]


def rst_table(intro, header, rows):
    lines = paragraph(intro) + [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]
