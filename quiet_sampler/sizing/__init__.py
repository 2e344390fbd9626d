"""Sizing of the sample-and-hold from its specification and the device tables."""

from .bootstrap import discharge, protection_node, stress, track_start
from .budgets import noise
from .constants import (BIAS_FINGERS, CHARGE_RAIL, CLOCK_GAP, FINGER, GAIN_MARGIN_DB, L_BIAS, L_PAIR,
                        L_RZ, L_SOURCE, L_SWITCH, PAIR_GM_ID, PEDESTAL_LIMIT, PREDICTED_CORNERS, PROTECTION_W,
                        RESET_EDGE, RESET_FINGER, STRESS_TARGET, STYLES, TRACK_END, TRACK_ERROR, UNIT_W, Missed, SizingError,
                        refusing, BOTTOM_L, BOTTOM_W, DISCHARGE_FINGERS, HOLD_FINGERS, PULL_DOWN, RAIL_L,
                        RAIL_SINK_FINGERS, SEQUENCE_STAGES, SLOW_STAGE, STAGE_CAP, TOP_W)
from .devices import Models, cap_side, cap_value, fingers_for, load_models, whole
from .engine import CONSTRAINTS, Result, check, requirements, size
from .loops import switch_figures
from .ota import Sizes, ota_point
from .predictions import evaluate
from .steps import boost_step, flip_step, noise_step, reset_step, switch_step
from .switch import pedestal, pedestal_by_hand, switches
