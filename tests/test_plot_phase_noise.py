import pytest

from plot_phase_noise import main, read_spectra

TABLE = ("# output phase noise, an estimate\nfreq_hz,pump,R1,total\n"
         "10000,1e-12,2e-12,3e-12\n100000,1e-13,2e-13,3e-13\n1000000,1e-14,2e-14,3e-14\n")


def test_reads_every_source_and_draws(tmp_path):
    print("three offsets of two sources and their total, drawn to a PNG")
    (tmp_path / "pn.csv").write_text(TABLE)
    freq, spectra = read_spectra(tmp_path / "pn.csv")
    assert list(freq) == [1e4, 1e5, 1e6]
    assert sorted(spectra) == ["R1", "pump", "total"]
    assert spectra["R1"][1] == pytest.approx(2e-13)
    main(tmp_path / "pn.csv", tmp_path / "pn.png", "test")
    assert (tmp_path / "pn.png").stat().st_size > 1000


def test_refuses_a_missing_or_garbled_table(tmp_path):
    print("a missing file, a short row, a negative PSD and a table without its total all stop the script")
    with pytest.raises(SystemExit):
        read_spectra(tmp_path / "missing.csv")
    for bad in (TABLE.replace(",2e-13,3e-13", ""), TABLE.replace("1e-13", "-1e-13"),
                TABLE.replace(",total", ",sum")):
        (tmp_path / "pn.csv").write_text(bad)
        with pytest.raises(SystemExit):
            read_spectra(tmp_path / "pn.csv")
