# ------------------------------------------------------------------------------
# noise.py    noise figure from ngspice .noise densities
# ------------------------------------------------------------------------------

import numpy as np

from lna.raw import RawError, find_plot, read_raw

T0_KELVIN   = 290.0
ZERO_KELVIN = 273.15
NOISE_PLOT  = "Noise Spectral Density Curves"


def noise_figure_db(onoise_total, onoise_source, onoise_load, temp_c):
    """NF in dB from output noise densities in V/sqrt(Hz) at temp_c."""
    total, source, load = (np.asarray(density, float) ** 2 for density in
                           (onoise_total, onoise_source, onoise_load))
    if not np.all(np.isfinite(total + source + load)):
        raise ValueError("noise densities must be finite")
    if np.any(source <= 0):
        raise ValueError("source resistor adds no output noise")

    # Rs and the load sit at the circuit temperature, not at T0, and the
    # load's own noise is left out because it belongs to the next stage
    added = total - source - load
    if np.any(added < -1e-9 * total):
        raise ValueError("total noise is below source plus load noise")
    ratio = (temp_c + ZERO_KELVIN) / T0_KELVIN
    return 10.0 * np.log10(1.0 + np.maximum(added, 0.0) * ratio / source)


def nf_from_raw(path, temp_c, source="rsource", load="rload"):
    """(frequency, NF in dB) from the noise spectra of a raw file."""
    plots = read_raw(path)
    try:
        plot = find_plot(plots, NOISE_PLOT)
        if plot.complex:
            raise RawError("noise plot is complex")
        frequency = plot.vector("frequency")
        total = plot.vector("onoise_spectrum")
        source_density = plot.vector(f"onoise_{source}")
        load_density = plot.vector(f"onoise_{load}")
    except RawError as error:
        raise RawError(f"{path}: {error}") from None
    return frequency, noise_figure_db(total, source_density, load_density, temp_c)
