import os
import pathlib
import shutil
import struct
import subprocess

DONE = "bloom-ladder: magic script done"
DATED_RECORDS = (0x0102, 0x0502)  # BGNLIB and BGNSTR
FIXED_DATE = struct.pack(">12h", 70, 1, 1, 0, 0, 0, 70, 1, 1, 0, 0, 0)


class MagicError(RuntimeError):
    pass


def rcfile():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MagicError("PDK_ROOT is not set, so the kit's magicrc cannot be found")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "magic" / "sky130A.magicrc"
    if not path.is_file():
        raise MagicError(f"kit magicrc {path} is missing")
    return path


def executable():
    found = shutil.which("magic")
    if found is None:
        raise MagicError("magic is not on PATH")
    return found


def run_magic(tcl_path, expect=(), log_path=None):
    """Runs one script in batch Magic; fails unless the script reached its end and wrote what it should."""
    tcl_path = pathlib.Path(tcl_path).resolve()
    if not tcl_path.is_file():
        raise MagicError(f"script {tcl_path} is missing")
    expect = [pathlib.Path(path).resolve() for path in expect]
    for path in expect:
        path.unlink(missing_ok=True)
    command = [executable(), "-dnull", "-noconsole", "-rcfile", str(rcfile()), str(tcl_path)]
    result = subprocess.run(command, cwd=tcl_path.parent, stdin=subprocess.DEVNULL,
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    if log_path is not None:
        pathlib.Path(log_path).write_text(output)
    problems = []
    if result.returncode != 0:
        problems.append(f"exit status {result.returncode}")
    if DONE not in result.stdout:
        problems.append("the script stopped before its end")
    problems += [f"{path} was not written" for path in expect if not path.is_file() or path.stat().st_size == 0]
    if problems:
        tail = "\n".join(output.strip().splitlines()[-25:])
        raise MagicError(f"magic failed on {tcl_path.name}: {'; '.join(problems)}\n{tail}")
    return output


def fix_dates(gds_path):
    """Sets every library and structure date to 1970-01-01, so that the same layout gives the same bytes."""
    path = pathlib.Path(gds_path)
    data = bytearray(path.read_bytes())
    offset = 0
    ended = False
    while offset + 4 <= len(data) and not ended:
        length, kind = struct.unpack_from(">HH", data, offset)
        if length < 4 or offset + length > len(data):
            raise MagicError(f"{path}: broken GDS record at byte {offset}")
        if kind in DATED_RECORDS:
            if length != 4 + len(FIXED_DATE):
                raise MagicError(f"{path}: date record of {length} bytes at byte {offset}")
            data[offset + 4:offset + length] = FIXED_DATE
        ended = kind == 0x0400  # ENDLIB
        offset += length
    if not ended:
        raise MagicError(f"{path}: the GDS has no ENDLIB record")
    path.write_bytes(bytes(data))
