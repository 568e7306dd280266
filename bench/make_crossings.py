#!/usr/bin/env python3
# ============================================================================
# make_crossings.py   configuration for passives crossed against transistors
# ============================================================================
import argparse
import json
import sys
import tomllib
from pathlib import Path

# Each main corner keeps its own supply and temperature at the hot end, and
# only the passives are swapped. At 85 C the slow devices are slowest and the
# fast devices draw the most current, and rppd is at its highest.
CORNERS = [
    {"name": "ss_bcs", "process": "ss", "vdd": 3.0, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs", "params": {"vddl": 1.08}},
    {"name": "ff_wcs", "process": "ff", "vdd": 3.6, "temp": 85,
     "res": "wcs", "cap": "wcs", "hbt": "wcs", "params": {"vddl": 1.32}},
]

NO_LIBERTY = "crossings of an analog hard macro, run outside CI for their figures; it has no rows"

CARRIED = ("vars", "spice", "library", "cell", "rebuilt", "bench")
FROM_LIMITS = ("kind", "kit", "models")


class ConfigError(Exception):
    pass


# ---- reading ---------------------------------------------------------------
def read_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigError(f"{path}: not found")
    except tomllib.TOMLDecodeError as error:
        raise ConfigError(f"{path}: {error}")


def load_with_includes(path, root):
    """The file and its includes, in reading order."""
    tables = [read_toml(path)]
    include = tables[0].get("include", [])
    for name in [include] if isinstance(include, str) else include:
        tables.extend(load_with_includes(root / name, root))
    return tables


def crossing_config(config_path, root):
    tables = load_with_includes(Path(config_path), Path(root))
    main = tables[0]

    out = {}
    for key in FROM_LIMITS:
        found = [table[key] for table in tables if key in table]
        if not found:
            raise ConfigError(f"{config_path}: no '{key}' in it or its includes")
        out[key] = found[0]
    if out["kind"] != "models":
        raise ConfigError(f"{config_path}: kind is {out['kind']!r}, not 'models'")
    out["models"] = dict(out["models"], no_liberty=NO_LIBERTY)

    for key in CARRIED:
        if key in main:
            out[key] = main[key]
    for key in ("library", "bench"):
        if not out.get(key):
            raise ConfigError(f"{config_path}: no [{key}]")

    out["corner"] = CORNERS
    return out


# ---- writing ---------------------------------------------------------------
def value_text(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(value_text(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{ " + ", ".join(f"{k} = {value_text(v)}" for k, v in value.items()) + " }"
    raise ConfigError(f"can't write {value!r}")


def toml_text(config):
    lines = ["# Written by bench/make_crossings.py from signoff/vfc.toml. Do not edit."]
    tables = []
    for key, value in config.items():
        if isinstance(value, dict):
            tables.append((f"[{key}]", [value]))
        elif isinstance(value, list) and value and all(isinstance(v, dict) for v in value):
            tables.append((f"[[{key}]]", value))
        else:
            lines.append(f"{key} = {value_text(value)}")
    for header, entries in tables:
        for entry in entries:
            lines.append("")
            lines.append(header)
            lines.extend(f"{k} = {value_text(v)}" for k, v in entry.items())
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("config", help="the project's configuration, signoff/vfc.toml")
    parser.add_argument("out", help="configuration to write")
    parser.add_argument("--root", default=".", help="the project's root")
    args = parser.parse_args(argv)

    try:
        text = toml_text(crossing_config(args.config, args.root))
    except ConfigError as error:
        print(f"make_crossings: {error}", file=sys.stderr)
        return 1

    out = Path(args.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
