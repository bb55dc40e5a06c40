"""One ngspice process in pipe mode, driven command by command.

A search keeps one process for all its trials, so that the models load once
and the mismatch sample stays the same across alterparam and reset.
"""

import re
import subprocess

ERROR_PATTERN = re.compile(r"^\s*(error|fatal)\b|simulation interrupted|timestep too small|run simulation\(s\) aborted",
                           re.IGNORECASE)
VALUE_PATTERN = re.compile(r"^\s*([\w().#\[\]:]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


class SimulationError(RuntimeError):
    pass


class TimestepError(SimulationError):
    """The transient gave up with 'timestep too small'."""


class Session:
    def __init__(self, deck, log):
        self.log = open(log, "w")
        self.count = 0
        self.process = subprocess.Popen(
            ["ngspice", "-p", str(deck)], stdin=subprocess.PIPE, stdout=subprocess.PIPE,
            stderr=subprocess.STDOUT, text=True, bufsize=1)
        try:
            self.run("echo ready")
        except SimulationError:
            self.process.kill()
            self.process.wait()
            self.log.close()
            raise

    def run(self, text):
        """Send commands and return ngspice's lines up to a marker echoed after them."""
        self.count += 1
        marker = f"__end_of_command_{self.count}__"
        self.log.write(f"> {text}\n")
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError as error:
            raise SimulationError("ngspice has stopped") from error
        lines = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            lines.append(line.rstrip("\n"))
        else:
            raise SimulationError(f"ngspice stopped during: {text}")
        for line in lines:
            if ERROR_PATTERN.search(line):
                kind = TimestepError if "timestep too small" in line.lower() else SimulationError
                raise kind(f"{line.strip()} (after: {text})")
        return lines

    def values(self, text):
        """Run commands that print 'name = value' lines and return them by name."""
        found = {}
        for line in self.run(text):
            match = VALUE_PATTERN.match(line.split("->")[-1])
            if match:
                found[match.group(1).lower()] = float(match.group(2))
        return found

    def value(self, name, text):
        found = self.values(text)
        if name.lower() not in found:
            raise SimulationError(f"no value of {name} after: {text}")
        return found[name.lower()]

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
