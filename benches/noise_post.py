#!/usr/bin/env python3
# ==============================================================================
# noise_post.py          input-referred noise estimate, 40 to 60 kHz
# ==============================================================================

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from sigzbp import design, measure, noise, records  # noqa: E402


def main():
    log = records.folder() / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"no deck log {log}")
    text = log.read_text()
    found = records.printed(text, ("ota_out2_uvrms", "ota_out3_uvrms", "ota_out4_uvrms"), "the noise deck")
    variances = {
        "ota1": (found["ota_out2_uvrms"] * 1e-6) ** 2,
        "ota2_phase1": (found["ota_out3_uvrms"] * 1e-6) ** 2,
        "ota2_phase2": (found["ota_out4_uvrms"] * 1e-6) ** 2,
    }
    temperature = float(records.environment("SIGNOFF_TEMP"))
    corner = records.environment("SIGNOFF_CAP")

    target = design.ideal()
    drawn = design.draw(design.ratios_to_values(design.corrected(target)), target)
    values = {kind: part.value_at(corner) for kind, part in drawn.items()}
    figures = noise.estimate(values, temperature, variances)
    for name, value in figures.items():
        records.figure(name, value * 1e6)


records.run(main)
