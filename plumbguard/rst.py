def list_table(note, columns, rows):
    """A reStructuredText list-table under a comment line, one row an item and a column a pair of
    heading and formatter."""
    lines = [f".. {note}", "", ".. list-table::", "   :header-rows: 1", ""]
    for cells in [[name for name, _ in columns]] + [[show(row) for _, show in columns] for row in rows]:
        lines.append(f"   * - {cells[0]}")
        lines += [f"     - {cell}" for cell in cells[1:]]
    return "\n".join(lines) + "\n"
