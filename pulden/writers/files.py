import os
import secrets
import shutil
from pathlib import Path

# Tries at a fresh hidden name; a clash of eight random hex digits is already rare.
NAME_TRIES = 100


class OutputError(RuntimeError):
    pass


def _fresh(folder, stem, make):
    """Calls make(path) on a new hidden path folder/.stem.<random>, and returns what it gives."""
    for _ in range(NAME_TRIES):
        path = Path(folder) / f".{stem}.{secrets.token_hex(4)}"
        try:
            return path, make(path)
        except FileExistsError:
            continue
    raise OutputError(f"no free hidden name for {stem} in {folder} after {NAME_TRIES} tries")


def replace_atomically(path, text):
    """Writes text to a new file beside path that then replaces path.

    The file gets the mode that the umask gives (0644 under umask 022), as a file
    written with open() would.
    """
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    flags = os.O_WRONLY | os.O_CREAT | os.O_EXCL
    temporary, handle = _fresh(path.parent, path.name, lambda name: os.open(name, flags, 0o666))
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(temporary, path)
    except BaseException:
        temporary.unlink(missing_ok=True)
        raise


class Staging:
    """Folders of a build written beside their place in out and moved there together at the end.

    folder(name) makes a new empty hidden folder out/.name.<random> for one cell's views.
    commit() moves every staged folder to out/name, each earlier folder first set aside
    and deleted once the new one stands; discard() deletes the staged folders. Used with
    `with`, a clean exit commits and any exception discards, so that a build that fails
    leaves the folders in out as they were and adds none; an out that it made and
    that stays empty goes too.
    """

    def __init__(self, out):
        self.out = Path(out)
        self.folders = {}
        self.made_out = False

    def __enter__(self):
        return self

    def __exit__(self, kind, value, traceback):
        if kind is None:
            self.commit()
        else:
            self.discard()
        return False

    def folder(self, name):
        if not name or name in (".", "..") or "/" in name or name.startswith("."):
            raise OutputError(f"{name!r} is not a folder name for the output")
        if name in self.folders:
            raise OutputError(f"folder {name} is staged twice")
        if not self.out.exists():
            self.out.mkdir(parents=True)
            self.made_out = True
        path, _ = _fresh(self.out, name, lambda path: path.mkdir(mode=0o777))
        self.folders[name] = path
        return path

    def discard(self):
        for path in self.folders.values():
            shutil.rmtree(path, ignore_errors=True)
        self.folders = {}
        if self.made_out:
            try:
                self.out.rmdir()
            except OSError:
                pass  # the build's ngspice runs, kept for reading

    def commit(self):
        folders, self.folders = self.folders, {}
        for position, (name, staged) in enumerate(folders.items()):
            target = self.out / name
            try:
                _swap(staged, target)
            except BaseException:
                for rest in list(folders.values())[position:]:
                    shutil.rmtree(rest, ignore_errors=True)
                raise


def _rename_to_new(source, path):
    # rename() would replace an existing file or empty folder at path without a word.
    if path.exists() or path.is_symlink():
        raise FileExistsError(path)
    os.rename(source, path)


def _swap(staged, target):
    """Moves the folder staged to target; an earlier target is set aside first and deleted after."""
    if not (target.exists() or target.is_symlink()):
        os.rename(staged, target)
        return
    aside, _ = _fresh(target.parent, f"{target.name}.old", lambda path: _rename_to_new(target, path))
    try:
        os.rename(staged, target)
    except BaseException:
        os.rename(aside, target)
        raise
    if aside.is_dir() and not aside.is_symlink():
        shutil.rmtree(aside)
    else:
        aside.unlink()
