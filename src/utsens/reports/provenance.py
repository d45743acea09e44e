import subprocess

from .errors import ReportError


def commit():
    """The checked-out commit and whether tracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "HEAD"], capture_output=True, text=True, timeout=60)
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ReportError(f"git could not name the commit ({error})") from None
    if head.returncode != 0 or changes.returncode != 0:
        raise ReportError(f"git could not name the commit ({head.stderr.strip() or changes.stderr.strip()})")
    state = "with uncommitted changes" if changes.stdout.strip() else "with no uncommitted changes"
    return f"{head.stdout.strip()} {state}"
