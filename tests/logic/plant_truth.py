"""What a correct controller reaches around a given plant, from the model's own equations."""


def nearest_band(params, shift=0.0):
    """The band whose frequency at DAC 32 lies nearest the target, with shift (s) on every period."""
    target = params.ref_hz * params.divide
    return min(range(64), key=lambda band: abs(1 / (params.period(band, 32) + shift) - target))


def band_error(params, band):
    """Fractional frequency error of a band at DAC 32."""
    return params.frequency(band, 32) / (params.ref_hz * params.divide) - 1


def lock_code(params, band):
    """DAC code at which the injected frame error is nearest zero."""
    target = (params.frame_period() - params.inj_offset_s) / params.divide
    return min(range(64), key=lambda code: abs(params.period(band, code) - target))


def band_step_codes(params, band):
    """The step from band to band + 1 at DAC 32, in DAC codes."""
    return (params.frequency(band + 1, 32) / params.frequency(band, 32) - 1) / params.dac_gain


def lock_window(params, band, trim, ofs):
    """DAC codes whose injected frame the TDC reads as -1, 0 or +1 with these trims and offset.

    A locked loop keeps its DAC code within these, hunting between two of them where a code moves
    the frame by more than one LSB.
    """
    return [code for code in range(64)
            if abs(params.code(params.divide * params.period(band, code) - params.frame_period()
                               + params.inj_offset_s, trim, ofs)) <= 1]
