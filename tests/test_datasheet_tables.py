import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "scripts" / "datasheet_tables.py"
spec = importlib.util.spec_from_file_location("datasheet_tables", SCRIPT)
tables = importlib.util.module_from_spec(spec)
spec.loader.exec_module(tables)

DOCUMENT = """# sheet

<!-- rows of agasar, written by scripts/datasheet_tables.py -->
old rows
<!-- end of rows -->

text between

<!-- rows of comparator, written by scripts/datasheet_tables.py -->
<!-- end of rows -->
"""


def run_folder(tmp_path, name, rows):
    folder = tmp_path / name
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "table.md").write_text(rows)
    return str(folder)


def test_each_section_gets_its_own_table(tmp_path):
    print("pasting two run tables into their sections")
    agasar = run_folder(tmp_path, "agasar", "| Row | Worst |\n|---|---|\n| a | 1 |\n")
    comparator = run_folder(tmp_path, "comparator", "| Row | Worst |\n|---|---|\n| c | 2 |\n")
    result = tables.paste(DOCUMENT, {"agasar": agasar, "comparator": comparator})
    assert "old rows" not in result
    assert result.index("| a | 1 |") < result.index("text between") < result.index("| c | 2 |")


def test_missing_run_fails(tmp_path):
    print("a section with no run folder")
    agasar = run_folder(tmp_path, "agasar", "| Row | Worst |\n|---|---|\n| a | 1 |\n")
    with pytest.raises(ValueError, match="comparator"):
        tables.paste(DOCUMENT, {"agasar": agasar})


def test_garbled_table_fails(tmp_path):
    print("a run whose table is not Markdown")
    agasar = run_folder(tmp_path, "agasar", "Row Worst\na 1\n")
    comparator = run_folder(tmp_path, "comparator", "| Row | Worst |\n|---|---|\n| c | 2 |\n")
    with pytest.raises(ValueError, match="not a table"):
        tables.paste(DOCUMENT, {"agasar": agasar, "comparator": comparator})
