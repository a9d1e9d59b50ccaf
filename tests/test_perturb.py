import json

import numpy as np
import pytest

from tests.perturb_tables import perturb


def tables(folder):
    corner = folder / "tt"
    (corner / "nfet").mkdir(parents=True)
    (corner / "header.json").write_text(json.dumps({"corner": "tt", "resistors": {
        "high_po": {"0.69": {"ohms": [525.0, 470.0], "farads": [1.5e-16, 7.3e-17]}}}}))
    np.save(corner / "nfet" / "gm_w.npy", np.linspace(1e-6, 1e-3, 60).reshape(3, 4, 5))
    return folder


def test_same_seed_writes_the_same_tables_and_moves_every_figure_a_little(tmp_path):
    source = tables(tmp_path / "source")
    first = perturb(source, tmp_path / "first", 7, 1e-12)
    second = perturb(source, tmp_path / "second", 7, 1e-12)
    for name in ("tt/header.json", "tt/nfet/gm_w.npy"):
        assert (first / name).read_bytes() == (second / name).read_bytes()
    before = np.load(source / "tt" / "nfet" / "gm_w.npy")
    after = np.load(first / "tt" / "nfet" / "gm_w.npy")
    change = np.abs(after / before - 1)
    assert np.all(change > 0) and np.all(change < 1e-10)
    ohms = json.loads((first / "tt" / "header.json").read_text())["resistors"]["high_po"]["0.69"]["ohms"]
    assert ohms != [525.0, 470.0] and ohms == pytest.approx([525.0, 470.0], rel=1e-10)


def test_another_seed_writes_other_tables(tmp_path):
    source = tables(tmp_path / "source")
    first = perturb(source, tmp_path / "first", 7, 1e-12)
    other = perturb(source, tmp_path / "other", 8, 1e-12)
    assert (first / "tt/nfet/gm_w.npy").read_bytes() != (other / "tt/nfet/gm_w.npy").read_bytes()


def test_folder_without_tables_fails(tmp_path):
    (tmp_path / "empty").mkdir()
    with pytest.raises(SystemExit, match="no device tables"):
        perturb(tmp_path / "empty", tmp_path / "out", 7, 1e-12)
