"""Time-domain model of the active rectifier"""

from model.fit import ModelError, Parameters, fit, ideal, read_figures
from model.steady import Result, solve
