# Training on a measured lane card
from pathlib import Path

from benches import logic

CARD = Path(__file__).resolve().parent / "cases" / "lane_card_tt.json"


def test_training_on_the_tt_card_ends_with_a_centre_error(tmp_path):
    print("training both dies on the measured tt lane card (about five minutes)")
    outcome = logic.train(CARD, tmp_path / "train")
    words, worst = outcome["training_word_clocks"], outcome["centre_error_ui"]
    print(f"training took {words} word clocks, worst lane {worst} UI from its window centre")
    assert outcome["train_error"] == 0
    assert words is not None and words > 0
    assert worst is not None and worst >= 0
