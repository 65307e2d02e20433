# ------------------------------------------------------------------------------
# test_mc.py    mismatch table of the ac and rx sample runs
# ------------------------------------------------------------------------------

import pytest

from conftest import load_bench

mc = load_bench("mc")

VALUES_CSV = "row,where,value,unit,netlist\ns21,tt,12.64,dB,schematic\n"


def write_run(folder, post, run=""):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(post)
    (folder / "run.log").write_text(run)


def ac_post(s21, nf, s11=-14.5):
    return (f"s21_min_db = {s21}\n  at code 0, 2.480 GHz\nnf_max_db = {nf}\n  at code 31\n"
            f"s11_max_db = {s11}\n  at code 16, 2.402 GHz\nmu_min = 1.0515\n")


def ac_run(*currents):
    return "".join(f"idd_on = {current:.6e}\n" for current in currents)


def out_folder(top, bench, nominal, samples):
    """A signoff sim --out folder of one bench at tt; each run is (post.log, run.log)."""
    (top / "spec").mkdir(parents=True)
    (top / "spec" / "values.csv").write_text(VALUES_CSV)
    write_run(top / "spec" / bench / "tt", *nominal)
    for index, run in samples.items():
        write_run(top / "spec" / bench / f"tt_sample_{index}", *run)
    return top


# S21 samples 12.5, 12.9 and 12.7 dB: mean 12.70, sigma 0.20, least 12.50,
# greatest 12.90, in either order of the sample numbers
@pytest.mark.parametrize("order", [1, -1])
def test_table_rows(tmp_path, order):
    s21 = [12.5, 12.9, 12.7][::order]
    nf = [2.55, 2.53, 2.58][::order]
    s11 = [-14.9, -14.3, -14.6][::order]
    currents = [(6.7e-3, 6.9e-3, 7.0e-3), (6.9e-3, 7.1e-3, 7.2e-3), (6.8e-3, 7.0e-3, 7.1e-3)]
    samples = {index + 1: (ac_post(s21[index], nf[index], s11[index]), ac_run(*currents[index]))
               for index in range(3)}
    top = out_folder(tmp_path / "mc_ac", "ac", (ac_post(12.64, 2.549), ac_run(6.766e-3)),
                     samples)

    nominal, found, corners, netlists = mc.collect([top])
    assert (corners, netlists) == ({"tt"}, {"schematic"})
    lines, missing = mc.table(nominal, found)
    assert missing == []
    assert lines == [
        "| S21, worst of codes 0, 16, 31 | dB | 12.64 | 12.70 | 0.20 | 12.50 | 12.90 | 3 |",
        "| NF, worst of codes 0, 16, 31 | dB | 2.549 | 2.553 | 0.025 | 2.530 | 2.580 | 3 |",
        "| S11, worst of codes 0, 16, 31 | dB | -14.50 | -14.60 | 0.30 | -14.90 | -14.30 | 3 |",
        "| mu, least of amplifier and stage |  | 1.0515 | 1.0515 | 0.0000 | 1.0515 | 1.0515 | 3 |",
        "| Supply current, code 0, ac S-parameter copy | mA | 6.766 | 6.800 | 0.100 | 6.700 | 6.900 | 3 |",
        "| Supply current, code 16, ac S-parameter copy | mA |  | 7.000 | 0.100 | 6.900 | 7.100 | 3 |",
        "| Supply current, code 31, ac S-parameter copy | mA |  | 7.100 | 0.100 | 7.000 | 7.200 | 3 |",
    ]


def test_lost_figure_in_one_sample(tmp_path):
    samples = {1: (ac_post(12.5, 2.55), ""), 2: ("s21_min_db = 12.9\n", ""),
               3: (ac_post(12.7, 2.58), "")}
    top = out_folder(tmp_path / "mc_ac", "ac", (ac_post(12.64, 2.549), ""), samples)
    lines, missing = mc.table(*mc.collect([top])[:2])
    assert lines[0].startswith("| S21, worst of codes 0, 16, 31 | dB | 12.64 | 12.70 |")
    assert lines[1] == "| NF, worst of codes 0, 16, 31 | dB | 2.549 | 2.565 | 0.021 | 2.550 | 2.580 | 2 |"
    assert "ac sample 2: no nf_max_db (occurrence 1)" in missing


def test_bench_without_samples_fails(tmp_path):
    ac = out_folder(tmp_path / "mc_ac", "ac", (ac_post(12.64, 2.549), ""),
                    {1: (ac_post(12.5, 2.55), ""), 2: (ac_post(12.9, 2.53), "")})
    rx = out_folder(tmp_path / "mc_rx", "rx", ("gain_db = 13.4\npower_mw = 8.4\n", ""), {})
    with pytest.raises(SystemExit, match="mc_rx: no sample folders .* for rx"):
        mc.collect([ac, rx])


def test_empty_out_folder_fails(tmp_path):
    ac = out_folder(tmp_path / "mc_ac", "ac", (ac_post(12.64, 2.549), ""),
                    {1: (ac_post(12.5, 2.55), ""), 2: (ac_post(12.9, 2.53), "")})
    empty = tmp_path / "mc_rx"
    (empty / "spec").mkdir(parents=True)
    (empty / "spec" / "values.csv").write_text(VALUES_CSV)
    with pytest.raises(SystemExit, match="mc_rx: no bench runs"):
        mc.collect([ac, empty])


def test_folder_without_values_fails(tmp_path):
    (tmp_path / "spec").mkdir()
    with pytest.raises(SystemExit, match="values.csv: missing"):
        mc.collect([tmp_path])
