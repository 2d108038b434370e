import json
import os
import subprocess
import tempfile
from pathlib import Path

SCRIPT = Path(__file__).with_name("klayout_gds.py")


class LayoutToolError(RuntimeError):
    pass


def kit_klayout_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise LayoutToolError("PDK_ROOT is not set; it must name the folder that holds ihp-sg13g2")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "klayout"
    if not folder.is_dir():
        raise LayoutToolError(f"no kit klayout folder at {folder}")
    return folder


def write_gds(placement, path):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    kit = kit_klayout_folder()

    # The kit's PCell library preprocesses its modules into files of fixed names in the
    # temporary folder and deletes them after import, so klayout runs that share one
    # folder delete each other's modules. Each run gets a temporary folder of its own.
    with tempfile.TemporaryDirectory(dir=path.parent, prefix=f".{path.stem}.") as work:
        environment = dict(os.environ, KLAYOUT_PATH=str(kit), TMPDIR=work)
        spec = Path(work) / "placement.json"
        spec.write_text(json.dumps(placement.to_dict(), indent=1))
        partial = Path(work) / path.name
        command = ["klayout", "-zz", "-r", str(SCRIPT), "-rd", f"placement={spec}", "-rd", f"gds={partial}"]
        try:
            result = subprocess.run(command, env=environment, capture_output=True, text=True)
        except OSError as error:
            raise LayoutToolError(f"cannot run klayout: {error}") from error
        if result.returncode != 0 or not partial.is_file():
            message = (result.stderr.strip() or result.stdout.strip() or "no message")
            raise LayoutToolError(f"klayout failed with exit code {result.returncode}: {message}")
        os.replace(partial, path)
