from pathlib import Path

import docutils.core

DOC = Path(__file__).resolve().parent.parent / "doc"


def test_design_review_renders_without_warnings():
    source = (DOC / "design_review.rst").read_text()
    docutils.core.publish_doctree(source, settings_overrides={"halt_level": 2, "report_level": 2})
