"""Hand-kept part of a generated report."""

from pathlib import Path


def kept_section(report: Path, marker: str, progress=print) -> str:
    """The part of the old report from the marker line on, or the marker alone."""
    if report.is_file():
        text = report.read_text()
        position = text.find(marker)
        if position >= 0:
            return text[position:]
    progress(f"note: {report.name} has no kept section, so only the marker line is written")
    return marker + "\n"
