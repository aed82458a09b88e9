import re

HEADER = re.compile(r"^\[([^\]]+)\]\s*$")


def _find(text, table, key):
    """Lines of the text, the span of one table, and the lines in it that set the key."""
    lines = text.splitlines(keepends=True)
    current, start, end, found = None, None, len(lines), []
    for index, line in enumerate(lines):
        if match := HEADER.match(line):
            if current == table:
                end = index
            current = match[1]
            if current == table:
                start = index
        elif current == table and re.match(rf"{re.escape(key)}\s*=", line):
            found.append(index)
    assert start is not None, f"the design has no [{table}] table"
    assert len(found) <= 1, f"[{table}] sets {key} {len(found)} times"
    return lines, start, end, found


def replaced(text, table, key, line):
    """The design text with the one line that sets a key of a table replaced whole, key included."""
    lines, _, _, found = _find(text, table, key)
    assert found, f"[{table}] does not set {key}"
    lines[found[0]] = line + "\n"
    return "".join(lines)


def edited(text, table, key, value):
    """The design text with one key of one table set, added at the end of the table when absent."""
    lines, start, end, found = _find(text, table, key)
    if found:
        lines[found[0]] = f"{key} = {value}\n"
    else:
        while end > start + 1 and not lines[end - 1].strip():
            end -= 1
        lines.insert(end, f"{key} = {value}\n")
    return "".join(lines)
