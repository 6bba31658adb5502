"""Records of opposed pulses"""

import numpy as np

from saimp import measure

# The sum of the two acquisitions is their even-order response. At ss_cold a slow, rectified part
# of it reaches 0.40 of the difference in pass A with dense plasmas, so only a larger sum means that
# the pulses were not opposed or the records do not belong together.
OPPOSED_LIMIT = 0.5


def opposed(plus, minus, fires, rate=measure.SAMPLE_RATE, record=measure.RECORD_SECONDS,
            fit=measure.BASELINE_SECONDS):
    """Half the difference of two acquisitions whose pulses are equal and opposite.

    PLUS and MINUS are the (time, volts) records of the two acquisitions, and FIRES the FIRE times of
    their passes. The result is one (time, volts) record at the ADC's instants over each FIRE's
    baseline span and record, which the divide, the wide V0 and the plasma fit take as they take
    the record of one acquisition.
    """
    plus = measure.check_record(*plus, "record of the positive pulse")
    minus = measure.check_record(*minus, "record of the negative pulse")
    fires = [float(fire) for fire in fires]
    if not fires or not np.all(np.isfinite(fires)):
        raise measure.RecordError(f"FIRE times must be finite and at least one, got {fires!r}")
    before = int(round(fit * rate))
    after = int(round(record * rate))

    # sample both at the ADC's instants around each FIRE
    times, volts = [], []
    for index, fire in enumerate(fires):
        instants = fire + np.arange(-before, after) / rate
        if times and instants[0] <= times[-1][-1]:
            raise measure.RecordError(f"FIRE {index + 1} at {fire:.4e} s overlaps the previous window")
        _, high = measure.resample(*plus, instants[0], instants.size, rate)
        _, low = measure.resample(*minus, instants[0], instants.size, rate)

        # check that the two windows are opposed once their baselines are removed
        line_high = np.polyval(np.polyfit(instants[:before] - fire, high[:before], 1), instants - fire)
        line_low = np.polyval(np.polyfit(instants[:before] - fire, low[:before], 1), instants - fire)
        pulse_high, pulse_low = high - line_high, low - line_low
        difference = np.sqrt(np.mean((pulse_high - pulse_low) ** 2))
        total = np.sqrt(np.mean((pulse_high + pulse_low) ** 2))
        if not total <= OPPOSED_LIMIT * difference:
            raise measure.RecordError(f"window of FIRE {index + 1}: the records are not opposed (sum {total:.3g} V "
                                      f"rms against a difference of {difference:.3g} V rms)")
        times.append(instants)
        volts.append(0.5 * (high - low))
    return np.concatenate(times), np.concatenate(volts)
