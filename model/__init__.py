"""Phase-domain model of the loop"""
from .figures import evaluate
from .parameters import ParameterError

__all__ = ["evaluate", "ParameterError"]
