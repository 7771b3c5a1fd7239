import re

from madpas.model import reproduce


def test_report_holds_every_figure(capsys):
    reproduce.main()
    text = capsys.readouterr().out
    offsets = [float(value) for value in re.findall(r"off\s+([+-]?\d+\.\d+) dB", text)]
    assert len(offsets) == 3 and all(abs(offset) <= 3.0 for offset in offsets)
    assert len(re.findall(r"dB/decade", text)) == 3
    assert len(re.findall(r"^  delta .*%\s+-\d+\.\d+ dB$", text, re.M)) == 3
    assert "stuck swap" in text
    assert len(re.findall(r"^  shaping \d +-?\d+\.\d+ dB$", text, re.M)) == 3
    assert len(re.findall(r"^  Cc ", text, re.M)) == 4
