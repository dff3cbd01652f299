"""Where a recorded figure comes from: the commit, and the schematic or extracted layout of each block."""

import os
import subprocess
import sys
import tomllib


class ConfigurationError(Exception):
    pass


def _load(path):
    if not os.path.isfile(path):
        raise ConfigurationError(f"{path}: no such file")
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"{path}: {error}") from None


def drawn_cells(path, root="."):
    """Listed cells and, for each, whether the configuration gives it a layout.

    Included files add to the configuration, so their [library] and [[cell]]
    entries count too. A [[cell]] entry's layout overrides the library's, and
    an empty string takes it away.
    """
    files = [path]
    configuration = _load(path)
    library, cells = {}, []
    pending = [configuration]
    while pending:
        part = pending.pop(0)
        library.update(part.get("library", {}))
        cells.extend(part.get("cell", []))
        include = part.get("include")
        if include:
            included = os.path.join(root, include)
            if included in files:
                raise ConfigurationError(f"{included}: included twice")
            files.append(included)
            pending.append(_load(included))

    names = list(library.get("cells", []))
    for cell in cells:
        if "name" not in cell:
            raise ConfigurationError(f"{path}: a [[cell]] entry has no name")
        if cell["name"] not in names:
            names.append(cell["name"])
    if not names:
        raise ConfigurationError(f"{path}: lists no cells")

    layouts = {name: library.get("layout", "") for name in names}
    for cell in cells:
        if "layout" in cell:
            layouts[cell["name"]] = cell["layout"]
    return {name: bool(layout) for name, layout in layouts.items()}


def source_label(path, root="."):
    """A record's words for what was simulated, e.g. 'extracted layout of A; schematic of B, C'."""
    cells = drawn_cells(path, root)
    drawn = [name for name, has_layout in cells.items() if has_layout]
    schematic = [name for name, has_layout in cells.items() if not has_layout]
    if not drawn:
        return "schematic"
    if not schematic:
        return "extracted layout"
    return f"extracted layout of {', '.join(drawn)}; schematic of {', '.join(schematic)}"


def revision(root=".", ignore=()):
    """The commit a record was made from, marked when the work tree differs from it.

    Paths in ignore (a record that the run itself rewrites) do not count as changes.
    """
    try:
        commit = subprocess.run(["git", "-C", root, "rev-parse", "--short", "HEAD"],
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "-C", root, "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ConfigurationError(f"no commit to record: {error}") from None
    changed = [line[3:] for line in changes.splitlines() if line[3:] not in ignore]
    return f"{commit} with uncommitted changes" if changed else commit


if __name__ == "__main__":
    try:
        print(source_label(sys.argv[1] if len(sys.argv) > 1 else "signoff/jalir.toml"))
    except ConfigurationError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
