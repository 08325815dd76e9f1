"""reStructuredText tables for the study's generated documents."""


def list_table(header, rows, widths=None):
    """The lines of a list-table, ending in a blank line."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, entry in enumerate(row):
            lines.append(("   * - " if index == 0 else "     - ") + str(entry))
    lines.append("")
    return lines
