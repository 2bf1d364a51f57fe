"""Command-line pieces shared by every OGRIS command: `python -m <module>` for a module that is also
an `ogris` subcommand, one-line errors, and the -j/--jobs option."""
import argparse
import functools
import os
import sys


class Parser(argparse.ArgumentParser):
    """An ArgumentParser whose errors are one line (``<prog>: error: <message>``, exit 2), without
    the usage line argparse prints first; its subparsers are Parsers too."""

    def error(self, message):
        self.exit(2, f"{self.prog}: error: {message}\n")


def jobs(text):
    """argparse type of -j/--jobs: a whole number of worker processes, 1 or more."""
    try:
        n = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"must be a whole number of workers, 1 or more (got '{text}')") from None
    if n < 1:
        raise argparse.ArgumentTypeError(f"must be 1 or more (got {n})")
    return n


def add_jobs(p, default=None, help="worker processes (default: all cores)"):
    """The -j/--jobs option of a parser (type ``jobs``)."""
    p.add_argument("-j", "--jobs", type=jobs, default=default, help=help)


def cores():
    """The cores this process may use."""
    try:
        return max(1, len(os.sched_getaffinity(0)))
    except AttributeError:
        return max(1, os.cpu_count() or 1)


def workers(n):
    """The number of worker processes for a jobs value: None means every core this process may use;
    ValueError below 1 (never clamped: -j 0 is a mistake, not a request for all cores)."""
    if n is None:
        return cores()
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise ValueError(f"--jobs must be 1 or more (got {n})")
    return n


def module_main(mod, cmd, argv=None):
    """Run the module's subcommand alone (same parser, same one-line errors as `ogris <cmd>`)."""
    name = mod.__spec__.name if getattr(mod, "__spec__", None) else mod.__name__    # (run by -m: __main__)
    ap = Parser(prog=f"python -m {name}")
    mod.add_parser(ap.add_subparsers(dest="cmd", required=True))
    args = ap.parse_args([cmd, *(sys.argv[1:] if argv is None else argv)])
    return args.func(args)


def one_line_errors(cmd):
    """A subcommand's run(args) whose ValueError/RuntimeError becomes one line on stderr and exit 2."""
    def wrap(fn):
        @functools.wraps(fn)
        def run(args):
            try:
                return fn(args)
            except (ValueError, RuntimeError) as e:
                print(f"ogris {cmd}: error: {str(e).splitlines()[0]}", file=sys.stderr)
                return 2
        return run
    return wrap
