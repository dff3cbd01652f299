import pytest

from provenance import ConfigurationError, drawn_cells, source_label

LIBRARY = """
[library]
cells = ["jalir_input_stage", "jalir_bias"]
schematic = "ip/{cell}.spice"
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_schematic_only(tmp_path):
    assert source_label(write(tmp_path, "a.toml", LIBRARY)) == "schematic"


def test_one_cell_drawn(tmp_path):
    text = LIBRARY + '\n[[cell]]\nname = "jalir_input_stage"\nlayout = "build/x.gds"\nparasitics = "c"\n'
    path = write(tmp_path, "a.toml", text)
    assert drawn_cells(path) == {"jalir_input_stage": True, "jalir_bias": False}
    assert source_label(path) == "extracted layout of jalir_input_stage; schematic of jalir_bias"


def test_the_other_cell_drawn(tmp_path):
    text = LIBRARY + '\n[[cell]]\nname = "jalir_bias"\nlayout = "build/x.gds"\n'
    assert source_label(write(tmp_path, "a.toml", text)) == "extracted layout of jalir_bias; schematic of jalir_input_stage"


def test_library_layout_with_one_taken_away(tmp_path):
    text = LIBRARY.replace("schematic =", 'layout = "build/{cell}.gds"\nschematic =')
    assert source_label(write(tmp_path, "a.toml", text)) == "extracted layout"
    text += '\n[[cell]]\nname = "jalir_bias"\nlayout = ""\n'
    assert source_label(write(tmp_path, "b.toml", text)) == "extracted layout of jalir_input_stage; schematic of jalir_bias"


def test_included_cells_count(tmp_path):
    write(tmp_path, "limits.toml", LIBRARY)
    text = 'include = "limits.toml"\n[[cell]]\nname = "jalir_bias"\nlayout = "b.gds"\n'
    path = write(tmp_path, "a.toml", text)
    assert source_label(path, root=str(tmp_path)) == "extracted layout of jalir_bias; schematic of jalir_input_stage"


def test_missing_garbled_and_empty_fail(tmp_path):
    with pytest.raises(ConfigurationError):
        source_label(str(tmp_path / "none.toml"))
    with pytest.raises(ConfigurationError):
        source_label(write(tmp_path, "bad.toml", "[library\ncells = 1\n"))
    with pytest.raises(ConfigurationError):
        source_label(write(tmp_path, "empty.toml", 'kind = "models"\n'))
    with pytest.raises(ConfigurationError):
        source_label(write(tmp_path, "noname.toml", LIBRARY + '\n[[cell]]\nlayout = "x.gds"\n'))


def test_revision_names_the_commit_and_marks_changes(tmp_path):
    import subprocess
    from provenance import revision

    def git(*args):
        subprocess.run(["git", "-C", str(tmp_path), *args], check=True, capture_output=True)

    with pytest.raises(ConfigurationError):
        revision(str(tmp_path))
    git("init", "-q")
    (tmp_path / "a.txt").write_text("one\n")
    git("add", "a.txt")
    git("-c", "user.name=jalir", "-c", "user.email=jalir@localhost", "commit", "-q", "-m", "one")
    clean = revision(str(tmp_path))
    assert len(clean) >= 7 and " " not in clean
    (tmp_path / "a.txt").write_text("two\n")
    assert revision(str(tmp_path)) == f"{clean} with uncommitted changes"
