# =============================================================================
# params.py                    model parameter files, value and source
# =============================================================================
#
# A parameter file (JSON, or TOML by its suffix) holds sections of leaves, and
# every leaf is {"value": ..., "source": "..."}. A leaf without a source, a
# missing section or key, or a value of the wrong kind raises ParamError: the
# model never runs on a guessed default.

import json
import math
import pathlib
import tomllib


class ParamError(ValueError):
    pass


# ---- schema -----------------------------------------------------------------
# Section, key and kind of every leaf the model reads. "number" is a finite
# float, "count" a non-negative integer, "text" a string, "list" a list of
# numbers, "table" a list of lists of numbers.

SCHEMA = {
    "reference": {
        "f_mhz":                  "number",
        "multiply":               "count",
        "noise_10khz_dbc_hz":     "number",
        "noise_floor_dbc_hz":     "number",
        "noise_slope_db_decade":  "number",
    },
    "tank": {
        "inductance_nh":          "number",
        "fixed_ff":               "number",
        "coarse_lsb_ff":          "number",
        "coarse_bits":            "count",
        "fine_units":             "count",
        "fine_unit_ff":           "number",
        "cap_scale":              "number",
        "turn_on_shift_mhz":      "number",
    },
    "injection": {
        "lock_range_mhz":         "number",
    },
    "elflop": {
        "dead_band_ps":           "number",
        "offset_ps":              "number",
    },
    "counter": {
        "offset_counts":          "number",
        "bits":                   "count",
    },
    "logic": {
        "start_ns":               "number",
        "reference_per_logic":    "count",
        "coarse_window":          "count",
        "fine_window":            "count",
        "fine_search_bits":       "count",
        "fine_search_fill":       "count",
        "acquire_period":         "count",
        "locked_agree":           "count",
        "lock_block":             "count",
        "lost_blocks":            "count",
        "recentre_limit":         "count",
        "research_limit":         "count",
    },
    "oscillator_noise": {
        "centre_ghz":             "number",
    },
    "pulsegen_noise": {
        "floor_dbc_hz":           "number",
        "carrier_ghz":            "number",
    },
    "qdiv_noise": {
        "floor_dbc_hz":           "number",
        "carrier_ghz":            "number",
    },
    "lanebuf_noise": {
        "floor_dbc_hz":           "number",
        "carrier_ghz":            "number",
    },
    "run": {
        "seed":                   "count",
        "hold_us":                "number",
        "limit_us":               "number",
        "band_low_khz":           "number",
        "band_high_khz":          "number",
    },
}

# Optional leaves: a measured tuning table replaces the capacitance model,
# a measured phase-response curve replaces the sine, a phase-noise profile
# from the impulse sensitivity function replaces Leeson's form, and the weak
# injection's lock range, elflop band, null and frequency step stand beside
# the strong ones (the logic's plant needs them all: model.plant).
OPTIONAL = {
    "tank": {
        "table_fine_codes":       "list",
        "table_f_ghz":            "table",
        "coarse_code":            "count",
        "fine_step_mhz":          "number",
        "weak_step_mhz":          "number",
    },
    "injection": {
        "prc_phase_rad":          "list",
        "prc_kick_rad":           "list",
        "weak_lock_range_mhz":    "number",
        "pulse_width_ps":         "number",
        "null_delay_ps":          "number",
        "weak_null_delay_ps":     "number",
    },
    "elflop": {
        "weak_dead_band_ps":      "number",
        "weak_offset_ps":         "number",
    },
    "oscillator_noise": {
        "tank_q":                 "number",
        "noise_factor_db":        "number",
        "signal_power_mw":        "number",
        "flicker_corner_khz":     "number",
        "profile_offset_hz":      "list",
        "profile_dbc_hz":         "list",
        "isf_rms":                "number",
        "isf_dc":                 "number",
        "charge_max_fc":          "number",
        "white_dbc_hz":           "list",
        "tail_pushing_mhz_per_ma": "number",
        "base_pushing_mhz_per_v": "number",
    },
}

# Optional leaves that only stand together.
TOGETHER = {
    "tank": [("table_fine_codes", "table_f_ghz")],
    "injection": [("prc_phase_rad", "prc_kick_rad"), ("null_delay_ps", "weak_null_delay_ps")],
    "elflop": [("weak_dead_band_ps", "weak_offset_ps")],
    "oscillator_noise": [("profile_offset_hz", "profile_dbc_hz", "isf_rms", "isf_dc",
                          "charge_max_fc"),
                         ("tank_q", "noise_factor_db", "signal_power_mw",
                          "flicker_corner_khz")],
}

# Sections the plant does not read: a file for the logic's plant may leave
# them out whole; the jitter figures need them (model.run).
NOISE_SECTIONS = ("oscillator_noise", "pulsegen_noise", "qdiv_noise", "lanebuf_noise")

# Sections that need one of their groups: the oscillator's phase noise comes
# from the impulse sensitivity function (measured) or from Leeson's form.
ONE_OF = {"oscillator_noise": TOGETHER["oscillator_noise"]}


# ---- checks -----------------------------------------------------------------
def _number(where, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParamError(f"{where}: expected a number, got {value!r}")
    if not math.isfinite(value):
        raise ParamError(f"{where}: not finite")
    return float(value)


def _check(where, kind, value):
    if kind == "number":
        return _number(where, value)
    if kind == "count":
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise ParamError(f"{where}: expected a non-negative integer, got {value!r}")
        return value
    if kind == "text":
        if not isinstance(value, str) or not value:
            raise ParamError(f"{where}: expected text")
        return value
    if kind == "list":
        if not isinstance(value, list) or len(value) < 2:
            raise ParamError(f"{where}: expected a list of at least two numbers")
        return [_number(where, v) for v in value]
    if kind == "table":
        if not isinstance(value, list) or not value:
            raise ParamError(f"{where}: expected a list of rows")
        return [_check(where, "list", row) for row in value]
    raise ParamError(f"{where}: unknown kind {kind}")


def _leaf(where, kind, raw):
    if not isinstance(raw, dict) or set(raw) != {"value", "source"}:
        raise ParamError(f"{where}: a leaf is {{\"value\": ..., \"source\": \"...\"}}")
    if not isinstance(raw["source"], str) or not raw["source"].strip():
        raise ParamError(f"{where}: no source named")
    return _check(where, kind, raw["value"])


# ---- loading ----------------------------------------------------------------
def parse(data, name="params"):
    """Checked parameters as {section: {key: value}} from a parsed file."""
    if not isinstance(data, dict):
        raise ParamError(f"{name}: top level is not a table")
    known = set(SCHEMA) | {"corner", "about"}
    unknown = set(data) - known
    if unknown:
        raise ParamError(f"{name}: unknown sections {sorted(unknown)}")
    if not isinstance(data.get("corner"), str):
        raise ParamError(f"{name}: no corner named")

    result = {"corner": data["corner"], "sources": {}}
    for section, keys in SCHEMA.items():
        raw = data.get(section)
        if raw is None and section in NOISE_SECTIONS:
            continue
        if not isinstance(raw, dict):
            raise ParamError(f"{name}: missing section [{section}]")
        optional = OPTIONAL.get(section, {})
        stray = set(raw) - set(keys) - set(optional)
        if stray:
            raise ParamError(f"{name}: [{section}] unknown keys {sorted(stray)}")
        values = {}
        for key, kind in keys.items():
            if key not in raw:
                raise ParamError(f"{name}: [{section}] missing {key}")
            values[key] = _leaf(f"{name}: {section}.{key}", kind, raw[key])
        for key, kind in optional.items():
            if key in raw:
                values[key] = _leaf(f"{name}: {section}.{key}", kind, raw[key])
        result["sources"][section] = {key: raw[key]["source"] for key in values}
        for group in TOGETHER.get(section, ()):
            present = [key for key in group if key in values]
            if present and len(present) != len(group):
                raise ParamError(f"{name}: [{section}] needs all of {list(group)} or none")
        if section in ONE_OF and not any(all(key in values for key in group)
                                         for group in ONE_OF[section]):
            raise ParamError(f"{name}: [{section}] needs one of "
                             f"{[list(group) for group in ONE_OF[section]]}")
        result[section] = values
    return result


def load(path):
    """Read and check a parameter file; any fault raises ParamError."""
    path = pathlib.Path(path)
    try:
        text = path.read_bytes()
    except OSError as error:
        raise ParamError(f"{path}: cannot read ({error.strerror})") from error
    try:
        if path.suffix == ".toml":
            data = tomllib.loads(text.decode())
        else:
            data = json.loads(text)
    except (ValueError, UnicodeDecodeError) as error:
        raise ParamError(f"{path}: not parsed ({error})") from error
    return parse(data, str(path))


def with_changes(params, changes):
    """A copy with {section: {key: value}} replaced (cases and sweeps)."""
    result = {key: (dict(value) if isinstance(value, dict) else value)
              for key, value in params.items()}
    result["sources"] = {section: dict(keys) for section, keys in params["sources"].items()}
    for section, keys in changes.items():
        if section not in SCHEMA:
            raise ParamError(f"change to unknown section {section}")
        for key, value in keys.items():
            kind = SCHEMA[section].get(key) or OPTIONAL.get(section, {}).get(key)
            if kind is None:
                raise ParamError(f"change to unknown key {section}.{key}")
            result[section][key] = _check(f"{section}.{key}", kind, value)
            result["sources"][section][key] = "replaced for this run"
    return result
