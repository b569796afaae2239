import pytest

from budget_table import read_budget, table

HEADER = "# jitter budget at tt, an estimate\nn,source,enters,jitter_fs,share_pct\n"


def write(path, body):
    path.write_text(HEADER + body)


ROWS = ("31,supply pushing,oscillator,260.00,60.00\n31,R3,vtune,120.00,40.00\n31,total,,335.00,100.00\n"
        "32,supply pushing,oscillator,250.00,50.00\n32,R3,vtune,130.00,50.00\n32,total,,340.00,100.00\n")


def test_table_takes_shares_from_the_worse_n(tmp_path):
    print("the N = 32 total is the larger, so its shares and order are printed")
    write(tmp_path / "b.csv", ROWS)
    text = table("tt", read_budget(tmp_path / "b.csv"))
    lines = text.splitlines()
    assert "share at N = 32" in lines[0]
    assert lines[2].startswith("supply pushing") and lines[2].endswith("50.0%")
    assert "260.0" in lines[2] and "250.0" in lines[2]
    assert lines[-1].startswith("total")


def test_missing_or_garbled_budget_fails(tmp_path):
    print("a missing file, a short row, a missing N and a word for a number all stop the script")
    with pytest.raises(SystemExit):
        read_budget(tmp_path / "missing.csv")
    write(tmp_path / "b.csv", ROWS.replace("31,R3,vtune,120.00,40.00", "31,R3,vtune,120.00"))
    with pytest.raises(SystemExit):
        read_budget(tmp_path / "b.csv")
    write(tmp_path / "b.csv", "\n".join(line for line in ROWS.splitlines() if not line.startswith("32")))
    with pytest.raises(SystemExit):
        read_budget(tmp_path / "b.csv")
    write(tmp_path / "b.csv", ROWS.replace("120.00", "many"))
    with pytest.raises(SystemExit):
        read_budget(tmp_path / "b.csv")
