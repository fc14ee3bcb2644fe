"""Check results."""
from __future__ import annotations

from dataclasses import dataclass, field


@dataclass
class Result:
    """One rule on one cell: its violation lines and a summary."""
    cell: str
    rule: str
    violations: list[str] = field(default_factory=list)
    summary: str = ""

    def fail(self, message: str) -> None:
        self.violations.append(f"{self.cell}: {self.rule}: {message}")

    @property
    def passed(self) -> bool:
        return not self.violations

    def heading(self) -> str:
        if self.passed:
            return f"{self.cell}: {self.rule} pass ({self.summary})"
        n = len(self.violations)
        return f"{self.cell}: {self.rule} fail ({self.summary}, {n} violation{'' if n == 1 else 's'})"
