# Command-line failures in one line
import argparse
import sys

from satlink import SatlinkError


class Parser(argparse.ArgumentParser):
    """An argument parser that reports a usage error and the usage in one line."""

    def error(self, message):
        usage = " ".join(self.format_usage().split())
        self.exit(2, f"{self.prog}: {message}; {usage}\n")


def first_line(text):
    lines = [line.strip() for line in str(text).splitlines() if line.strip()]
    return lines[0] if lines else str(text)


def guarded(prog, function, *args):
    """Call a command's body and turn an expected failure into one line on stderr and exit status 1."""
    try:
        return function(*args)
    except SatlinkError as error:
        print(f"{prog}: {first_line(error)}", file=sys.stderr)
    except OSError as error:
        print(f"{prog}: {first_line(error.strerror or error)}{f' ({error.filename})' if error.filename else ''}", file=sys.stderr)
    return 1


def read_file(read, path, error, complaint):
    """Call a KLayout reader on a path, and raise error with the complaint and KLayout's first line when it fails."""
    try:
        read(str(path))
    except RuntimeError as failure:
        raise error(f"{complaint} ({first_line(failure)})") from failure
