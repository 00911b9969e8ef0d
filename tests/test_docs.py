import re
from pathlib import Path

import docutils.core

DOC = Path(__file__).resolve().parent.parent / "doc"


def test_design_review_renders_without_warnings():
    source = (DOC / "design_review.rst").read_text()
    docutils.core.publish_doctree(source, settings_overrides={"halt_level": 2, "report_level": 2})


def test_datasheet_tables_and_images():
    source = (DOC / "datasheet.md").read_text()
    widths = []
    for line in source.splitlines() + [""]:
        if line.startswith("|"):
            widths.append(line.count("|"))
        elif widths:
            assert len(set(widths)) == 1, f"a table of the datasheet has rows of {sorted(set(widths))} bars"
            widths = []
    images = re.findall(r"!\[[^]]*\]\(([^)]+)\)", source)
    assert images
    for image in images:
        assert (DOC / image).is_file(), f"{image} is missing"
