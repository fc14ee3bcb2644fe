"""Own hardening checks."""
from __future__ import annotations

from . import contacts, distance, ring
from .layout import CannotRun, Cell, read
from .result import Result

CHECKS = {ring.RULE: ring.check, distance.RULE: distance.check, contacts.RULE: contacts.check}

__all__ = ["CHECKS", "CannotRun", "Cell", "Result", "read"]
