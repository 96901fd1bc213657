"""Checks and figures of one bench case, kept for the command bench."""

import json
import os
from pathlib import Path


class Record:
    def __init__(self, case):
        self.case = case
        self.checks = []
        self.figures = []
        self.values = {}

    def check(self, name, ok, detail=""):
        self.checks.append({"name": name, "ok": bool(ok), "detail": detail})
        return bool(ok)

    def figure(self, text):
        self.figures.append(text)

    def value(self, name, number):
        self.values[name] = number

    def failed(self):
        return [check for check in self.checks if not check["ok"]]

    def save(self):
        path = os.environ.get("NILPACE_RECORD")
        if path:
            Path(path).write_text(json.dumps({"case": self.case, "checks": self.checks,
                                              "figures": self.figures, "values": self.values}, indent=1))

    def finish(self):
        """Saves the record and fails the test on any failed check."""
        self.save()
        failed = self.failed()
        assert not failed, "; ".join(f"{check['name']} ({check['detail']})" for check in failed)
