import ctypes
import os
import re
import shutil
from pathlib import Path

from .measure import RunError

LIBRARY = "libngspice.so"
VERSION = re.compile(r"\*\*\s+(ngspice-\S+)")

# CALLBACK TYPES
SendChar = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
SendStat = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_char_p, ctypes.c_int, ctypes.c_void_p)
ControlledExit = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_int, ctypes.c_bool, ctypes.c_bool, ctypes.c_int,
                                  ctypes.c_void_p)
BGThreadRunning = ctypes.CFUNCTYPE(ctypes.c_int, ctypes.c_bool, ctypes.c_int, ctypes.c_void_p)

_instance = None


def kit_spiceinit(pdk_root: str | Path, pdk: str) -> Path:
    return Path(pdk_root) / pdk / "libs.tech" / "ngspice" / ".spiceinit"


def process_threads() -> int:
    return len(os.listdir("/proc/self/task"))


def process_rss_kb() -> int:
    with open("/proc/self/status") as status:
        for line in status:
            if line.startswith("VmRSS:"):
                return int(line.split()[1])
    raise RunError("VmRSS missing from /proc/self/status")


class Ngspice:
    def __init__(self, run_dir: Path, pdk_root: str | Path, pdk: str = "ihp-sg13g2", spiceinit: Path | None = None):
        global _instance
        if _instance is not None:
            raise RunError("libngspice is already bound in this process")

        # run folder and kit environment
        source = Path(spiceinit) if spiceinit is not None else kit_spiceinit(pdk_root, pdk)
        if not source.is_file():
            raise RunError(f"no .spiceinit at {source} (PDK={pdk}, PDK_ROOT={pdk_root})")
        self.run_dir = Path(run_dir).resolve()
        self.run_dir.mkdir(parents=True, exist_ok=True)
        shutil.copyfile(source, self.run_dir / ".spiceinit")
        os.chdir(self.run_dir)
        os.environ["PDK_ROOT"] = str(pdk_root)
        os.environ["PDK"] = pdk

        self._lines: list[tuple[str, str]] = []
        self._exit: str | None = None
        self._loaded = False

        # ctypes does not keep callback objects alive, so the instance holds them
        self._callbacks = (SendChar(self._on_char), SendStat(self._on_stat), ControlledExit(self._on_exit),
                           BGThreadRunning(self._on_thread))
        try:
            self._lib = ctypes.CDLL(LIBRARY)
        except OSError as error:
            raise RunError(f"cannot load {LIBRARY}: {error}") from None
        self._lib.ngSpice_Init.argtypes = [SendChar, SendStat, ControlledExit, ctypes.c_void_p, ctypes.c_void_p,
                                           BGThreadRunning, ctypes.c_void_p]
        self._lib.ngSpice_Init.restype = ctypes.c_int
        self._lib.ngSpice_Command.argtypes = [ctypes.c_char_p]
        self._lib.ngSpice_Command.restype = ctypes.c_int
        self._lib.ngSpice_Circ.argtypes = [ctypes.POINTER(ctypes.c_char_p)]
        self._lib.ngSpice_Circ.restype = ctypes.c_int
        _instance = self

        # start-up reads the copied .spiceinit
        status = self._lib.ngSpice_Init(*self._callbacks[:3], None, None, self._callbacks[3], None)
        lines = self._take()
        errors = [text for stream, text in lines
                  if text.strip() and (stream == "stderr" or re.search(r"(?i)\berror\b", text))]
        if status != 0 or errors or self._exit:
            self._dead(f"ngspice start-up failed in {self.run_dir} (PDK={pdk}): {'; '.join(errors[:4])}")
        versions = [VERSION.match(text) for _, text in lines]
        versions = [match.group(1) for match in versions if match]
        if not versions:
            self._dead("ngspice start-up printed no version banner")
        self.version: str = versions[0]

        self._quiet("set num_threads=1")

    # CALLBACKS
    def _on_char(self, text, ident, user):
        for line in text.decode(errors="replace").split("\n"):
            stream, _, rest = line.partition(" ")
            if stream in ("stdout", "stderr"):
                self._lines.append((stream, rest.replace("\r", " ").rstrip()))
            else:
                self._lines.append(("stdout", line.replace("\r", " ").rstrip()))
        return 0

    def _on_stat(self, text, ident, user):
        return 0

    def _on_exit(self, status, unload, quit, ident, user):
        self._exit = f"ngspice exited with status {status}"
        return 0

    def _on_thread(self, running, ident, user):
        return 0

    # HELPERS
    def _take(self) -> list[tuple[str, str]]:
        lines, self._lines = self._lines, []
        return lines

    def _dead(self, message: str):
        self._loaded = False
        self._exit = self._exit or message
        raise RunError(message)

    def _command(self, command: str) -> list[tuple[str, str]]:
        if self._exit:
            raise RunError(f"ngspice is unusable after an earlier failure: {self._exit}")
        self._take()
        status = self._lib.ngSpice_Command(command.encode())
        lines = self._take()
        if status != 0 or self._exit:
            text = "; ".join(line for _, line in lines if line)
            self._dead(f"ngspice command {command!r} failed: {self._exit or status} {text}".rstrip())
        return lines

    def _quiet(self, command: str, allowed: re.Pattern | None = None):
        for stream, text in self._command(command):
            line = text.strip()
            if line and (stream == "stderr" or allowed is None or not allowed.fullmatch(line)):
                raise RunError(f"ngspice {command!r} printed: {text!r}")

    # INTERFACE
    def load(self, circuit: str) -> list[str]:
        lines = [line.rstrip("\r") for line in circuit.split("\n")]
        while lines and not lines[-1].strip():
            lines.pop()
        if not lines or lines[-1].strip().lower() != ".end":
            raise RunError("circuit text does not end with .end")

        if self._loaded:
            self._loaded = False
            self._quiet("remcirc")

        if self._exit:
            raise RunError(f"ngspice is unusable after an earlier failure: {self._exit}")
        array = (ctypes.c_char_p * (len(lines) + 1))(*[line.encode() for line in lines], None)
        self._take()
        status = self._lib.ngSpice_Circ(array)
        output = self._take()
        errors = [text for stream, text in output
                  if text.strip() and (stream == "stderr" or re.search(r"(?i)\b(error|fatal)\b", text))]
        if status != 0 or self._exit or errors:
            message = f"circuit {lines[0].strip()!r} failed to load: {'; '.join(errors[:4])}"
            if self._exit:
                self._dead(message)
            raise RunError(message)
        self._loaded = True
        return [text for _, text in output]

    def run(self, commands: list[str]) -> list[str]:
        if not self._loaded:
            raise RunError("run without a loaded circuit")
        output = []
        for command in commands:
            output += [text for _, text in self._command(command)]
        self._quiet("destroy all")
        return output

    def threads(self) -> int:
        return process_threads()

    def rss_kb(self) -> int:
        return process_rss_kb()
