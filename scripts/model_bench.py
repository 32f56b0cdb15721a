#!/usr/bin/env python3
"""Channel model testbench."""

import argparse
import math
import re
import subprocess
import sys
import time
from pathlib import Path

import channel_post
import model_blocks
import spice_run
import start_state
from model_blocks import BlockError, deck, fill, read_wrdata

ROOT = Path(__file__).resolve().parents[1]
MODEL_SOURCE = ROOT / "model" / "channel.sv"
FIVE_MHZ = model_blocks.NOISE_OFFSETS.index(5e6)


def log_step(text):
    print(f"model: {text}", file=sys.stderr, flush=True)


def run_lna(where):
    """Operating point, AC, noise and DC transfer of one LNA path."""
    log = spice_run.run("model_lna", deck("lna.sp"), where)
    bb_dc, x_dc, fb_dc = spice_run.need(spice_run.figures(log), "bb_dc_v", "x_dc_v", "fb_dc_v")
    folder = where["dir"]
    ac = read_wrdata(folder / "lna_ac.txt", ["v(bbp)", "v(x)", "v(fb)", "i(vpin)", "i(vrx)"], True)
    noise = read_wrdata(folder / "lna_noise.txt", ["onoise_spectrum", "inoise_spectrum"], False)
    lna = model_blocks.lna_parameters(ac, noise)

    # sweep bb past the fit range on both sides
    span = 1.5 * model_blocks.LNA_FIT_V
    body = fill(deck("lna_dc.sp"), {"FB_DC": fb_dc, "BB_DC": bb_dc, "BB_LOW": bb_dc - span, "BB_HIGH": bb_dc + span})
    spice_run.run("model_lna_dc", body, where)
    dc = read_wrdata(folder / "lna_dc.txt", ["v(bbp)", "v(x)", "v(fb)"], False)
    lna["lna_x_a1"], lna["lna_x_a3"] = model_blocks.cubic_fit(dc["v(bbp)"], dc["v(x)"], bb_dc, model_blocks.LNA_FIT_V)
    lna["lna_fb_a1"], lna["lna_fb_a3"] = model_blocks.cubic_fit(dc["v(bbp)"], dc["v(fb)"], bb_dc, model_blocks.LNA_FIT_V)
    return lna, {"bb_dc": bb_dc, "x_dc": x_dc, "fb_dc": fb_dc}


def run_recombiner(where, x_dc):
    """Gains, output pole, output noise and DC transfer of the recombiner with the trim on its outputs."""
    span = 1.5 * model_blocks.REC_FIT_V
    body = fill(deck("recombiner.sp"), {"X_DC": x_dc, "X_LOW": x_dc - span, "X_HIGH": x_dc + span})
    spice_run.run("model_recombiner", body, where)
    folder = where["dir"]
    one = read_wrdata(folder / "rec_ac_one.txt", ["v(x0)", "v(x4)", "v(out_ip)", "v(out_in)"], True)
    half = read_wrdata(folder / "rec_ac_half.txt", ["v(x1)", "v(x5)", "v(out_ip)", "v(out_in)"], True)
    noise = read_wrdata(folder / "rec_noise.txt", ["onoise_spectrum"], False)
    rec = model_blocks.recombiner_parameters(one, half, noise)
    dc = read_wrdata(folder / "rec_dc.txt", ["v(x0)", "v(x4)", "v(out_ip)", "v(out_in)"], False)
    rec["rec_a1"], rec["rec_a3"] = model_blocks.cubic_fit(
        dc["v(x0)"] - dc["v(x4)"], dc["v(out_ip)"] - dc["v(out_in)"], 0.0, model_blocks.REC_FIT_V)
    return rec


def run_core(where, bb_dc):
    """C_rf and Cbb from the parked core, then the switch resistance and bank admittance of the core
    running on the phase generator."""
    spice_run.run("model_core_ac", fill(deck("core_ac.sp"), {"BB_DC": bb_dc}), where)
    folder = where["dir"]
    core = model_blocks.core_parameters(
        read_wrdata(folder / "core_rf.txt", ["v(rf)", "i(vrf)"], True),
        read_wrdata(folder / "core_bb.txt", ["v(bb0)", "i(vbb0)"], True))

    # drive bb above rf with the pattern of a tone at the LO, then take the currents
    levels = model_blocks.bank_levels(bb_dc)
    tokens = {"VCM": bb_dc, "VRF": bb_dc - model_blocks.RF_STEP_V}
    tokens.update({f"VB{k}": level for k, level in enumerate(levels)})
    body = fill(deck("bank.sp"), tokens)
    log = spice_run.run("model_bank", body, where)
    # meas echoes repeat other names, so read the bank figures by their prefix
    values = spice_run.figures(log, "bank_")
    # each source's current flows out of bb into the source, so negate it
    currents = [-value for value in spice_run.need(values, *[f"bank_i{k}" for k in range(8)])]
    core["bank_y"] = model_blocks.bank_admittance(currents)
    rf_level, rf_current = spice_run.need(values, "bank_rf_v", "bank_rf_i")
    # the switches push current into the rf source, which ngspice counts as positive
    core["rsw"] = model_blocks.switch_resistance(levels, rf_level, rf_current)
    return core


def check_rppd_noise(where):
    """Noise of a lone rppd against 4kTR, which a silent resistor model would fail."""
    log = spice_run.run("model_rppd_noise", deck("rppd_noise.sp"), where)
    (resistance,) = spice_run.need(spice_run.figures(log), "rppd_ohm")
    noise = read_wrdata(where["dir"] / "rppd_noise.txt", ["onoise_spectrum"], False)
    ratio = model_blocks.noise_ratio(resistance, noise["onoise_spectrum"][0] ** 2, where["temp"])
    if not 0.8 < ratio < 1.25:
        raise BlockError(f"rppd noise is {ratio:.3f} of 4kTR, so .noise would misread the resistors")
    return ratio


def write_parameters(path, values):
    lines = []
    for name, value in values.items():
        if isinstance(value, list):
            lines += [f"{name}{k} {item:.9g}" for k, item in enumerate(value)]
        else:
            lines.append(f"{name} {value:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


def run_model(where, parameters):
    """Compile and run the real-number model on the block figures; return its figures."""
    folder = where["dir"]
    write_parameters(folder / "model_parameters.txt", parameters)
    binary = folder / "channel_model.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(MODEL_SOURCE)], check=True)
    result = subprocess.run(["vvp", "-n", str(binary), f"+params={folder / 'model_parameters.txt'}",
                             f"+out={folder / 'model'}"], capture_output=True, text=True)
    (folder / "model.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"error|fatal", result.stdout + result.stderr, re.I):
        raise BlockError(f"the model failed, see {folder / 'model.log'}")
    return spice_run.figures(result.stdout)


# Parts of the noise factor at 5 MHz, as the model prints them and as the testbench names them
NOISE_PARTS = {
    "switch": "model_nf_switch_5mhz",
    "folding": "model_nf_folding_5mhz",
    "lna": "model_nf_lna_5mhz",
    "overlap": "model_nf_overlap_5mhz",
    "recombiner": "model_nf_recombiner_5mhz",
}


def noise_parts(model):
    """Noise factor and its parts at 5 MHz; the parts must add up to the printed noise figure."""
    nf_db, factor = spice_run.need(model, "model_nf_estimate_5mhz_db", "model_nf_factor_5mhz")
    parts = dict(zip(NOISE_PARTS, spice_run.need(model, *NOISE_PARTS.values())))
    for name, value in parts.items():
        if not value >= 0:
            raise BlockError(f"noise part {name} reads {value}")

    # check the factor against nf_db, which is printed to 1e-4 dB, and the parts against the factor
    if abs(10 * math.log10(factor) - nf_db) > 1e-4:
        raise BlockError(f"noise factor {factor:.6f} is not {nf_db:.4f} dB")
    total = 1 + sum(parts.values())
    if abs(total - factor) > 1e-5:
        raise BlockError(f"noise parts add up to {total:.6f}, the noise factor is {factor:.6f}")
    return factor, parts


def block_parameters(where):
    ratio = check_rppd_noise(where)
    log_step(f"rppd noise is {ratio:.3f} of 4kTR")
    lna, levels = run_lna(where)
    rec = run_recombiner(where, levels["x_dc"])
    core = run_core(where, levels["bb_dc"])
    parameters = {key: lna[key] for key in ("a0_fb", "fp_fb", "a0_x", "fp_x", "rf", "rx", "c_lna")}
    parameters.update(c_bb=core["c_bb"], c_rf=core["c_rf"], rsw=core["rsw"])
    parameters.update(bank_y_re=core["bank_y"].real, bank_y_im=core["bank_y"].imag)
    parameters.update({key: rec[key] for key in ("g_rec", "w_half", "f_out")})
    for key in ("lna_x_a1", "lna_x_a3", "lna_fb_a1", "lna_fb_a3"):
        parameters[key] = lna[key]
    parameters.update(rec_a1=rec["rec_a1"], rec_a3=rec["rec_a3"], temp_c=where["temp"])
    parameters["noise_f"] = list(model_blocks.NOISE_OFFSETS)
    parameters["noise_lna"] = lna["noise_lna"]
    parameters["noise_rec"] = rec["noise_rec"]

    # block figures, recorded beside the model's
    block = {
        "rppd_noise_ratio": ratio,
        "block_bb_dc_v": levels["bb_dc"],
        "block_lna_a0": lna["a0_fb"],
        "block_lna_a0_x": lna["a0_x"],
        "block_lna_pole_mhz": lna["fp_fb"] / 1e6,
        "block_lna_pole_x_mhz": lna["fp_x"] / 1e6,
        "block_lna_rin_ohm": lna["rin"],
        "block_rf_ohm": lna["rf"],
        "block_rx_ohm": lna["rx"],
        "block_c_lna_pf": lna["c_lna"] * 1e12,
        "block_lna_noise_5mhz_pa": lna["noise_lna"][FIVE_MHZ] ** 0.5 * 1e12,
        "block_c_bb_pf": core["c_bb"] * 1e12,
        "block_c_rf_pf": core["c_rf"] * 1e12,
        "block_rsw_ohm": core["rsw"],
        "block_bank_g_ms": core["bank_y"].real * 1e3,
        "block_bank_b_ms": core["bank_y"].imag * 1e3,
        "block_g_rec": rec["g_rec"],
        "block_w_half": rec["w_half"],
        "block_out_pole_mhz": rec["f_out"] / 1e6,
        "block_rec_noise_5mhz_nv": rec["noise_rec"][FIVE_MHZ] ** 0.5 * 1e9,
    }
    return parameters, block


def transistor_lsb(where):
    """The channel transient with tones at -5 and -20 MHz, its start state and its lower-sideband figures."""
    log = spice_run.run("channel_lsb", spice_run.inline("benches/channel_lsb.sp"), where)
    start = start_state.check(log)
    table = channel_post.read_table(where["dir"] / "channel_lsb.txt")
    return start, channel_post.lower_figures(table)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--transistors", action="store_true",
                        help="also run the channel transient below the LO and compare")
    transistors = parser.parse_args().transistors
    where = spice_run.corner()
    begin = time.time()

    # Run the blocks and the model
    parameters, block = block_parameters(where)
    log_step(f"block runs took {time.time() - begin:.0f} s")
    model = run_model(where, parameters)
    for name, value in block.items():
        print(f"{name} = {value:.6g}")

    if not transistors:
        for name in ("model_gain_5mhz_db", "model_gain_20mhz_rel_db", "model_gain_lsb_5mhz_db",
                     "model_gain_lsb_20mhz_rel_db", "model_s11_5mhz_db", "model_s11_lsb_5mhz_db",
                     "model_s11_10mhz_db", "model_s11_lsb_10mhz_db", "model_s11_20mhz_db",
                     "model_s11_lsb_20mhz_db", "model_reflection_200mhz_db", "model_b1db_200mhz_dbm",
                     "model_overlap_ohm"):
            if name in model:
                print(f"{name} = {model[name]:.4f}")
        spice_run.need(model, "model_gain_5mhz_db", "model_gain_20mhz_rel_db", "model_s11_10mhz_db",
                       "model_s11_lsb_10mhz_db", "model_s11_20mhz_db", "model_s11_lsb_20mhz_db")
        log_step(f"curves written to {where['dir']}/model_sweep.csv, model_b1db.csv, model_nf_estimate.csv")
        return

    # Run the transistors below the LO and compare
    (model_gain,) = spice_run.need(model, "model_gain_lsb_5mhz_db")
    (nf,) = spice_run.need(model, "model_nf_estimate_5mhz_db")
    factor, parts = noise_parts(model)
    model_s11 = spice_run.need(model, "model_s11_lsb_10mhz_db", "model_s11_lsb_20mhz_db")
    start, lower = transistor_lsb(where)
    for name, value in start.items():
        print(f"{name} = {value}")
    for name, value in lower.items():
        print(f"{name} = {value:.4f}")
    print(f"model_gain_lsb_5mhz_db = {model_gain:.4f}")
    print(f"gain_error_db = {model_gain - lower['gain_lsb_5mhz_db']:.4f}")
    print(f"model_s11_lsb_10mhz_db = {model_s11[0]:.4f}")
    print(f"model_s11_lsb_20mhz_db = {model_s11[1]:.4f}")
    log_step("nf_db is an estimate from .noise of the LNA and recombiner folded through the bank terms")
    print(f"nf_db = {nf:.4f}")
    print(f"nf_factor = {factor:.6f}")
    for name, value in parts.items():
        print(f"nf_{name}_part = {value:.6f}")


if __name__ == "__main__":
    try:
        main()
    except (BlockError, spice_run.RunError, start_state.StartError, channel_post.PostError,
            subprocess.CalledProcessError, OSError, KeyError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
