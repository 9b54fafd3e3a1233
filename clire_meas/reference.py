"""Reference error at the reset code and after the start-up search, with the search's calibration reads."""

import os

from . import post, reads, stimulus, waves

TAGS = ("trimmed", "later", "untrimmed")


def figures(record, schedule, vdd, folder=None):
    reads.require_ready(record, schedule, vdd)
    found, codes = {}, {}
    for tag in TAGS:
        times = reads.tagged_read(record, schedule, tag, vdd)
        reads.require_word(record, times, vdd, stimulus.WORD, f"the {tag} read")
        error = reads.reference_error_mv(record, times)
        codes[tag] = reads.code_at(record, times["sae"], vdd)
        found[f"{tag}_error_mv"] = abs(error)
        found[f"{tag}_signed_mv"] = error
        found[f"{tag}_spread_mv"] = reads.reference_spread_mv(record, times)
        found[f"{tag}_halves_apart_mv"] = reads.halves_apart_mv(record, times)
    if codes["later"] != codes["trimmed"] or codes["untrimmed"] != 8:
        raise waves.WaveError(f"trim codes {codes} do not hold the searched code and then the reset code")
    found["searched_code"] = codes["trimmed"]
    found["later_minus_judged_mv"] = found["later_signed_mv"] - found["trimmed_signed_mv"]

    calibration = reads.calibration_record(record, schedule, vdd)
    found |= reads.calibration_figures(calibration)
    if folder is not None:
        reads.write_calibration_csv(os.path.join(folder, "calibration_reads.csv"), calibration)
    return found


if __name__ == "__main__":
    post.main("reference", lambda record, vdd: figures(record, stimulus.reference(), vdd, os.environ["SIGNOFF_DIR"]))
