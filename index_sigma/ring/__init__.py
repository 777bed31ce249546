from .predict import Prediction, RingError, longest, predict, predict_tree, slowest_stage, wires_of
from .rings import RINGS, SINGLE_INPUT, STAGES, Ring

__all__ = ["Prediction", "RINGS", "Ring", "RingError", "SINGLE_INPUT", "STAGES", "longest",
           "predict", "predict_tree", "slowest_stage", "wires_of"]
