#!/usr/bin/env python3
"""Writes tests/cases/model_table_linear.table, a made-up model table for the
logic bench and the model's own tests: amplitude linear in code, phase and
supply currents straight lines, and a phase bank of 1.2 ps a word. It comes
from no simulation."""
import sys

FULL_SCALE_V = 3.8     # peak at the load, code 127
PHASE_DEG = 40.0       # at code 127
PHASE_SLOPE_DEG = 0.08 # more phase for each code below 127
BANK_STEP_PS = 1.2     # carrier delay a phase word


def main(path):
    with open(path, "w") as handle:
        handle.write("# Made-up model table for tests, written by tests/cases/make_model_table.py.\n")
        handle.write("# It comes from no simulation.\n")
        for key, value in [("corner", "none"), ("vdd_v", 1.8), ("vddpa_v", 1.5), ("carrier_hz", 2.44e9),
                           ("vcas_v", 1.6), ("precharge_tau_ns", 5.0), ("wake_tau_ns", 30.0),
                           ("sleep_tau_ns", 10.0), ("ivdd_sleep_ua", 0.1), ("ivddpa_sleep_ua", 0.05)]:
            handle.write(f"{key} {value}\n")
        handle.write("bank_delay_ps " + " ".join(f"{BANK_STEP_PS * word:.4f}" for word in range(16)) + "\n")
        handle.write("code amplitude_v phase_deg ivddpa_ma ivdd_ma\n")
        for code in range(128):
            amplitude = FULL_SCALE_V * code / 127
            phase = PHASE_DEG + PHASE_SLOPE_DEG * (127 - code)
            handle.write(f"{code} {amplitude:.6f} {phase:.4f} {0.35 * code:.4f} {10 + 0.2 * code:.4f}\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "tests/cases/model_table_linear.table")
