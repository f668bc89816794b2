"""Generated blocks in documents"""


def replace_block(path, begin, end, lines, tool):
    """Replace the lines between the markers begin and end of a document with lines."""
    text = path.read_text()
    if begin not in text or end not in text:
        raise SystemExit(f"{tool}: {path} has no block {begin}")
    head, rest = text.split(begin, 1)
    _, tail = rest.split(end, 1)
    path.write_text(head + begin + "\n" + "\n".join(lines) + "\n" + end + tail)
    print(f"{tool}: {path}, {len(lines)} lines")
