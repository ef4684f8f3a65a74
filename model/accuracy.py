"""Post-trim accuracy over many cold starts: A1's offset after the search, and the divider."""

import numpy as np

from model import trim as trim_model


def starts(count, seed, offset_mean_mv, offset_sigma_mv, divider_sigma, trim, vref=0.6):
    """VOUT error (%) of `count` cold starts, each with its own A1 offset and divider ratio.

    The search leaves residual_mv at A1's input, which VOUT sees as a share of VREF, and a
    divider ratio beta (1 + d) moves VOUT by -d.
    """
    generator = np.random.default_rng(seed)
    offsets = generator.normal(offset_mean_mv, offset_sigma_mv, count)
    ratio = generator.normal(0.0, divider_sigma, count)
    codes = trim_model.search(offsets, trim)
    residual = trim_model.residual_mv(offsets, codes, trim)
    return (residual / (vref * 1e3) - ratio) * 100


def yield_pct(errors_pct, limit_pct=0.5):
    return float(np.mean(np.abs(errors_pct) <= limit_pct) * 100)
