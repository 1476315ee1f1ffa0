# ============================================================================
# balance.py             Stage delays and systematic dT of the array
# ============================================================================

import numpy as np

from measure.waveform import WaveformError, crossings

STAGES = 8
SIGNS  = np.array([1 if stage % 2 == 0 else -1 for stage in range(STAGES)])


# ----------------------------------------------------------------------------
# Delays of one run
# ----------------------------------------------------------------------------

def edge_delay(t, v_in, v_out, level, out_direction, passage, t_release):
    """Delay from an input crossing to the output crossing that it causes.

    passage counts the output's crossings in out_direction after the release
    (0 is the first); the input crossing is the latest one of the opposite
    direction before it.
    """
    in_direction = "rising" if out_direction == "falling" else "falling"
    outputs = crossings(t, v_out, level, out_direction, start=t_release)
    if outputs.size <= passage:
        raise WaveformError(f"{outputs.size} {out_direction} output crossings after "
                            f"the release, passage {passage} needed")
    t_out = outputs[passage]
    inputs = crossings(t, v_in, level, in_direction, end=t_out)
    if inputs.size == 0 or inputs[-1] < t_release:
        raise WaveformError(f"no {in_direction} input crossing between the release "
                            f"and the output's at {t_out * 1e9:.3f} ns")
    return t_out - inputs[-1]


def stage_skews(t, nodes, vdd, t_release, passage=1):
    """tf - tr of every stage, stage k driving node k from node k - 1."""
    if len(nodes) != STAGES:
        raise WaveformError(f"{len(nodes)} nodes, expected {STAGES}")
    level = vdd / 2
    skews = []
    for stage in range(STAGES):
        v_in, v_out = nodes[stage - 1], nodes[stage]
        fall = edge_delay(t, v_in, v_out, level, "falling", passage, t_release)
        rise = edge_delay(t, v_in, v_out, level, "rising", passage, t_release)
        skews.append(fall - rise)
    return np.array(skews)


def edge_offset(t, n0, vdd, t_release, passage=1):
    """Lap and the lag of edge B behind edge A at n0 less half a lap, in s.

    Edge A makes the falls of n0 and edge B its rises.
    """
    level = vdd / 2
    falls = crossings(t, n0, level, "falling", start=t_release)
    if falls.size < passage + 2:
        raise WaveformError(f"edge A passes n0 {falls.size} times after the release, "
                            f"{passage + 2} needed")
    lap = falls[passage + 1] - falls[passage]
    rises = crossings(t, n0, level, "rising", start=falls[passage], end=falls[passage + 1])
    if rises.size != 1:
        raise WaveformError(f"{rises.size} rises of n0 within one lap of edge A")
    return lap, rises[0] - falls[passage] - lap / 2


# ----------------------------------------------------------------------------
# Figures over all challenges
# ----------------------------------------------------------------------------

def systematic_dt(skews):
    """Largest |dT| over all challenges, from tf - tr of every cell.

    skews[stage][position] holds tf - tr of the cell at that position.
    dT adds the even stages' cells and subtracts the odd ones', and each
    stage picks its cell freely, so the extremes take the largest or the
    smallest cell of every stage.
    """
    skews = np.asarray(skews, dtype=float)
    if skews.ndim != 2 or skews.shape[0] != STAGES:
        raise WaveformError(f"skews of shape {skews.shape}, expected {STAGES} stages")
    even, odd = skews[SIGNS > 0], skews[SIGNS < 0]
    high = even.max(axis=1).sum() - odd.min(axis=1).sum()
    low = even.min(axis=1).sum() - odd.max(axis=1).sum()
    return max(abs(high), abs(low))


def figures(skews):
    """Balance figures in ps from skews[stage][position] in seconds."""
    skews = np.asarray(skews, dtype=float)
    stage_means = skews.mean(axis=1)
    return {
        "dt_sys_ps":          systematic_dt(skews) * 1e12,
        "dt_all_zero_ps":     float(SIGNS @ skews[:, 0]) * 1e12,
        "skew_mean_ps":       skews.mean() * 1e12,
        "stage_spread_ps":    (stage_means.max() - stage_means.min()) * 1e12,
        "position_spread_ps": np.ptp(skews - stage_means[:, None], axis=1).max() * 1e12,
    }
