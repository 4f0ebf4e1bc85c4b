"""Counts the checks of a unit test and prints the closing line."""


class Tally:
    def __init__(self):
        self.passed = 0
        self.failed = 0

    def check(self, name, good):
        print(("pass " if good else "FAIL ") + name)
        if good:
            self.passed += 1
        else:
            self.failed += 1

    def close(self):
        print(f"{self.passed} passed, {self.failed} failed")
        return 1 if self.failed else 0
