import pytest

from plot_tuning import main, read_bands


def write_log(path, bands=range(8), skip=None):
    lines = ["Doing analysis at TEMP = 27.000000\n"]
    for band in bands:
        for k, name in enumerate(("lo", "mid", "hi")):
            if (band, name) == skip:
                continue
            lines.append(f"f_{name}_ghz_b{band} = {5.9 + 0.1 * band + 0.05 * k:.4f}\n")
        lines.append(f"kv_mhz_per_v_b{band} = 380\n")
    path.write_text("".join(lines))


def test_reads_three_points_for_each_band(tmp_path):
    write_log(tmp_path / "run.log")
    bands = read_bands(tmp_path / "run.log")
    assert sorted(bands) == list(range(8))
    assert bands[0] == {"lo": 5.9, "mid": 5.95, "hi": 6.0}
    assert bands[7]["hi"] == pytest.approx(6.7)
    assert bands[7]["lo"] < bands[7]["mid"] < bands[7]["hi"]


def test_refuses_a_missing_band_or_point(tmp_path):
    write_log(tmp_path / "run.log", bands=range(7))
    with pytest.raises(SystemExit):
        read_bands(tmp_path / "run.log")
    write_log(tmp_path / "run.log", skip=(3, "mid"))
    with pytest.raises(SystemExit):
        read_bands(tmp_path / "run.log")


def test_refuses_a_garbled_value(tmp_path):
    write_log(tmp_path / "run.log")
    text = (tmp_path / "run.log").read_text().replace("f_hi_ghz_b5 = 6.5", "f_hi_ghz_b5 = nan6.5")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(SystemExit):
        read_bands(tmp_path / "run.log")


def test_draws_the_plot(tmp_path):
    write_log(tmp_path / "run.log")
    main(tmp_path / "run.log", tmp_path / "tuning.png", "test curves", 1.2)
    assert (tmp_path / "tuning.png").stat().st_size > 1000
