"""ngspice session in pipe mode"""

import os
import subprocess
from pathlib import Path

from opvert import spice

BATCH_MARKER = "opvert batch"


class SessionError(spice.SimulationError):
    """The ngspice session stopped or reported an error."""


def error_lines(lines):
    return [line.strip() for line in lines
            if spice.ERROR_PATTERN.search(line) and not spice.NOT_AN_ERROR.match(line)]


class NgspiceSession:
    """One ngspice process that loads the models once and takes commands batch by batch."""

    def __init__(self, deck_text, run_dir, name):
        self.run_dir = Path(run_dir)
        self.run_dir.mkdir(parents=True, exist_ok=True)
        self.deck = self.run_dir / f"{name}.sp"
        self.log = self.run_dir / f"{name}.log"
        self.err = self.run_dir / f"{name}.err"
        self.deck.write_text(deck_text)
        self.batches = 0
        self.error_offset = 0

        # start ngspice with the run folder's own start-up file
        (self.run_dir / ".spiceinit").write_text(spice.START_UP)
        env = dict(os.environ, OMP_NUM_THREADS="1", SPICE_USERINIT_DIR=str(self.run_dir.resolve()))
        spice.require_tools(env, SessionError)
        self.log_handle = open(self.log, "w")
        self.err_handle = open(self.err, "w")
        try:
            self.process = subprocess.Popen(
                ["stdbuf", "-oL", "ngspice", "-p", self.deck.name], cwd=self.run_dir, env=env,
                stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=self.err_handle, text=True,
                errors="replace", bufsize=1)
        except FileNotFoundError:
            self.log_handle.close()
            self.err_handle.close()
            raise SessionError("stdbuf is not on PATH") from None

        # read the model load and check the start-up mode
        try:
            self.start_up = self.run([])
            spice.verify_start_up("\n".join(self.start_up), self.log)
        except BaseException:
            if self.process.poll() is None:
                self.process.kill()
            self.close()
            raise

    def run(self, commands):
        self.batches += 1
        marker = f"{BATCH_MARKER} {self.batches}"

        # write the batch unless ngspice has stopped
        stopped = self.process.stdin.closed
        if not stopped:
            try:
                self.process.stdin.write("\n".join([*commands, f"echo {marker}"]) + "\n")
                self.process.stdin.flush()
            except BrokenPipeError:
                stopped = True
        if stopped:
            status = self.finish()
            raise SessionError(f"ngspice {status} before batch {self.batches}; see {self.log}")

        # collect the output up to the batch marker
        lines = []
        for line in self.process.stdout:
            line = line.rstrip("\n")
            self.log_handle.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
        else:
            status = self.finish()
            raise SessionError(f"ngspice {status} during batch {self.batches}; see {self.log}")
        self.log_handle.flush()

        # refuse a batch with an error on either stream
        self.err_handle.flush()
        errors_text = self.err.read_text(errors="replace")
        new_errors = errors_text[self.error_offset:]
        self.error_offset = len(errors_text)
        found = error_lines(lines) + error_lines(new_errors.splitlines())
        if found:
            raise SessionError(f"ngspice reported an error in batch {self.batches} ({found[0]}); see {self.log}")
        return lines

    def finish(self):
        # keep the last output of a stopped ngspice and read its exit status
        for line in self.process.stdout:
            self.log_handle.write(line)
        self.log_handle.flush()
        status = spice.exit_status(self.process.wait())

        # drop the input that ngspice never read
        try:
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        return status

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            for line in self.process.stdout:
                self.log_handle.write(line)
            self.process.wait()

        # close both pipes of the finished process and the run's files
        for pipe in (self.process.stdin, self.process.stdout):
            try:
                pipe.close()
            except BrokenPipeError:
                pass
        self.log_handle.close()
        self.err_handle.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        if exception[0] is not None and self.process.poll() is None:
            self.process.kill()
        self.close()
