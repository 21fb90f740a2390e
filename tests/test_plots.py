# plot footer tests
import subprocess

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import pytest

from model import channel, eye, plots


def git(folder, *words):
    return subprocess.run(["git", "-C", str(folder), "-c", "user.name=swaplane", "-c", "user.email=swaplane@localhost",
                           *words], capture_output=True, text=True, check=True).stdout.strip()


@pytest.fixture
def checkout(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "picture.png").write_bytes(b"old")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "first")
    return tmp_path


@pytest.fixture
def footers(monkeypatch):
    seen = []
    real = plots.footer

    def spy(figure, made_by, picture=None):
        text = real(figure, made_by, picture)
        assert text in [item.get_text() for item in figure.texts]
        seen.append(text)
        return text

    monkeypatch.setattr(plots, "footer", spy)
    monkeypatch.setattr(plots, "drawn_on", lambda picture=None: "abc1234")
    return seen


def test_clean_checkout_gives_its_short_hash(checkout):
    print("a clean checkout is named by git rev-parse --short HEAD")
    assert plots.drawn_on(root=checkout) == git(checkout, "rev-parse", "--short", "HEAD")


def test_changed_tracked_file_gives_uncommitted(checkout):
    print("a tracked file that differs from HEAD makes the figure uncommitted")
    (checkout / "deck.sp").write_text("* deck, changed\n")
    assert plots.drawn_on(checkout / "doc" / "picture.png", root=checkout) == "uncommitted"


def test_the_picture_itself_and_untracked_files_keep_the_hash(checkout):
    print("redrawing the picture, or a new untracked file, leaves the commit named")
    (checkout / "doc" / "picture.png").write_bytes(b"new")
    (checkout / "build.log").write_text("run\n")
    head = git(checkout, "rev-parse", "--short", "HEAD")
    assert plots.drawn_on(checkout / "doc" / "picture.png", root=checkout) == head
    assert plots.drawn_on(root=checkout) == "uncommitted"


def test_folder_outside_git_says_so(tmp_path):
    print("a folder outside any git checkout names no commit")
    assert plots.drawn_on(root=tmp_path) == "no git checkout"


def test_footer_names_command_and_commit(monkeypatch):
    print("the footer line reads 'drawn by COMMAND on COMMIT' below the axes")
    monkeypatch.setattr(plots, "drawn_on", lambda picture=None: "abc1234")
    figure, axis = plt.subplots()
    axis.set_xlabel("time (UI)")
    text = plots.footer(figure, "make channel")
    assert text == "drawn by make channel on abc1234"
    label = figure.texts[-1]
    assert label.get_text() == text
    assert label.get_position()[1] < axis.get_position().y0
    plt.close(figure)


def test_lane_eye_carries_the_footer(tmp_path, footers):
    print("model.plots draws the lane eye with the make target in its footer")
    ui = plots.UI
    time = np.linspace(0, 40 * ui, 4001)
    bits = np.array([1, 0, 1, 1, 0, 0, 1, 0] * 5)
    din = np.interp(time, (np.arange(40) + 0.5) * ui, 0.1 + 0.3 * bits)
    npz = tmp_path / "eye.npz"
    np.savez(npz, time=time, din=din, start=0.0, vref=0.25)
    assert plots.main([str(npz), str(tmp_path / "eye.png"), "--made-by", "make eye"]) == 0
    assert (tmp_path / "eye.png").stat().st_size > 0
    assert footers == ["drawn by make eye on abc1234"]


def test_bathtub_carries_the_footer(tmp_path, footers):
    print("model.eye draws the bathtub with the make target in its footer")
    phase = np.linspace(0, 1, 21)
    rates = 10.0 ** (-20 * np.minimum(phase, 1 - phase))
    npz = tmp_path / "bathtub.npz"
    np.savez(npz, corner="tt", phase_ui=phase, rates=rates, trimmed=rates * 10, jitter_ps=8.0, noise_mv=5.0)
    assert eye.main([str(npz), str(tmp_path / "bathtub.png"), "--made-by", "make bathtub"]) == 0
    assert (tmp_path / "bathtub.png").stat().st_size > 0
    assert footers == ["drawn by make bathtub on abc1234"]


def test_channel_plot_carries_the_footer(tmp_path, footers):
    print("model.channel draws the channel loss with the make target in its footer")
    channel.plot(tmp_path / "loss.png", 20, "make channel")
    assert (tmp_path / "loss.png").stat().st_size > 0
    assert footers == ["drawn by make channel on abc1234"]


def test_default_footer_names_the_module():
    print("without --made-by each plot names its own module")
    figure = plt.figure()
    assert plots.footer(figure, "python3 -m model.plots").startswith("drawn by python3 -m model.plots on ")
    plt.close(figure)
