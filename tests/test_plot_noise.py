import pytest

import plot_noise

CASE = "tests/cases/noise_terms.log"


def test_terms_and_total():
    terms, total = plot_noise.read_terms(CASE)
    assert terms["integration window"] == 30.0
    assert terms["reset kT/C"] == 40.0
    assert total == 50.0


def test_missing_term_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("".join(line for line in open(CASE) if not line.startswith("reset")))
    with pytest.raises(ValueError, match="reset kT/C"):
        plot_noise.read_terms(log)


def test_total_that_does_not_add_up_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(open(CASE).read().replace("read_noise_e = 50", "read_noise_e = 70"))
    with pytest.raises(ValueError, match="quadrature"):
        plot_noise.read_terms(log)


def test_missing_total_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(open(CASE).read().replace("read_noise_e = 50\n", ""))
    with pytest.raises(ValueError, match="total"):
        plot_noise.read_terms(log)
