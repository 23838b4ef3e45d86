"""The fill-in model's block simulations at one corner and mismatch sample, and its tones."""
import json
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from measure import read_columns

from .fillin import (Channel, Edge, Loop, Window, crossover, fillin_weight, held_weight, pins_weight, tone_dbc,
                     white_noise, window_offset)
from .records import extract, record, NAMES

ROOT = Path(__file__).resolve().parents[1]
CORE = ROOT / "benches" / "model_core.sp"
BLOCKS = ROOT / "benches" / "model_blocks.sp"
BLOCK_FIGURES = ("gm1", "gm_cor", "cint", "vn_channel", "vint_cm")


def read_blocks(path):
    """gm1, Gm_cor, Cint, one channel's noise and the integrator's output level, from the blocks deck's line."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    words = path.read_text().split()
    if len(words) != 2 * len(BLOCK_FIGURES) or words[0::2] != list(BLOCK_FIGURES):
        raise ValueError(f"{path}: expected {' '.join(BLOCK_FIGURES)} with a value each")
    values = {}
    for name, text in zip(words[0::2], words[1::2]):
        try:
            values[name] = float(text)
        except ValueError:
            raise ValueError(f"{path}: {name} is not a number") from None
        if not np.isfinite(values[name]) or values[name] <= 0:
            raise ValueError(f"{path}: {name} is {text}")
    return values


def read_loop(path):
    """The main path's error and gain against frequency, from the blocks deck's AC sweep."""
    data = read_columns(path, ["frequency", "error", "gain"])
    frequency = np.real(data["frequency"])
    if not np.all(np.diff(frequency) > 0):
        raise ValueError(f"{path}: frequency must rise")
    return Loop(frequency, data["error"], data["gain"])


@dataclass
class Model:
    """Everything the model needs at one corner and sample."""
    channels: tuple
    windows: tuple
    loop: Loop
    f_x: float
    figures: dict

    def weights(self):
        return held_weight(self.channels[0]), fillin_weight(self.channels, self.windows), pins_weight(self.channels)

    def tones(self, f_in, f_tone):
        """Tone at f_tone for an input at f_in, held and with fill-in, in dBc."""
        held, fillin, pins = self.weights()
        return (tone_dbc(held, pins, self.loop, self.f_x, f_in, f_tone),
                tone_dbc(fillin, pins, self.loop, self.f_x, f_in, f_tone))

    def save(self, path):
        """The model's parameters as JSON, for the input-frequency sweep of make model."""
        data = {"channels": [asdict(channel) for channel in self.channels],
                "windows": [[asdict(window) for window in own] for own in self.windows],
                "loop": {"frequency": self.loop.frequency.tolist(),
                         "error": [[value.real, value.imag] for value in self.loop.error],
                         "gain": [[value.real, value.imag] for value in self.loop.gain]},
                "f_x": self.f_x, "figures": self.figures}
        Path(path).write_text(json.dumps(data, indent=1))


def load(path):
    """A Model from the JSON that Model.save wrote."""
    data = json.loads(Path(path).read_text())
    channels = tuple(Channel(gm=tuple(channel["gm"]), edges=tuple(Edge(**edge) for edge in channel["edges"]),
                             cross=tuple(map(tuple, channel["cross"])), kick=tuple(map(tuple, channel["kick"])),
                             offset=tuple(channel["offset"]), noise=channel["noise"]) for channel in data["channels"])
    windows = tuple([Window(**window) for window in own] for own in data["windows"])

    def complex_list(pairs):
        return np.array([complex(*pair) for pair in pairs])
    loop = Loop(np.array(data["loop"]["frequency"]), complex_list(data["loop"]["error"]), complex_list(data["loop"]["gain"]))
    return Model(channels, windows, loop, float(data["f_x"]), data["figures"])


MODEL_DECKS = ("model_blocks", "model_core")


def write_decks(folder, header, netlist, prepare, core=CORE, blocks=BLOCKS):
    """Write the model's two decks into the folder; a deck's first line is its title, and the header and
    netlist go in after it."""
    for name, body in zip(MODEL_DECKS, (blocks, core)):
        title, text = prepare(Path(body).read_text()).split("\n", 1)
        (folder / f"{name}.sp").write_text(f'{title}\n.include "{header}"\n.include "{netlist}"\n{text}')
    return list(MODEL_DECKS)


def from_files(folder, start, vdd):
    """The Model from the files that the two decks wrote in the folder."""
    blocks_figures = read_blocks(folder / "model_blocks.txt")
    loop = read_loop(folder / "model_loop.txt")
    columns = read_columns(folder / "model_core.txt")
    columns = {name[2:-1] if name.startswith("v(") else name: values for name, values in columns.items()}
    missing = [name for name in ("time", *NAMES) if name not in columns]
    if missing:
        raise ValueError(f"model_core.txt lacks {' '.join(missing)}")
    extracted = extract(record(columns), start, blocks_figures["cint"], vdd, blocks_figures["vn_channel"])

    gm_aux = extracted.figures["gm_aux_us"] * 1e-6
    f_x = crossover(gm_aux, blocks_figures["gm_cor"], blocks_figures["cint"], blocks_figures["gm1"])
    figures = dict(extracted.figures)
    figures.update({
        "f_x_khz": f_x * 1e-3,
        "gm_cor_us": blocks_figures["gm_cor"] * 1e6,
        "gm1_us": blocks_figures["gm1"] * 1e6,
        "cint_pf": blocks_figures["cint"] * 1e12,
        "vn_channel_nv": blocks_figures["vn_channel"] * 1e9,
        "vn_fillin_nv": white_noise(extracted.channels, extracted.windows) * 1e9,
        "offset_uv": window_offset(extracted.channels, extracted.windows) * 1e6,
    })
    return Model(extracted.channels, extracted.windows, loop, f_x, figures)
