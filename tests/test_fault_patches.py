"""Every planted fault of the configurations in signoff/ applies to the tree as it stands: a change beside a fault's
lines (its context) leaves a patch that no longer applies, and the fault then errs in sign-off instead of being
caught. Each patch is tried with `patch --dry-run` on a copy of the files it names; each configuration's [[fault]]
patch must exist, and each file in tests/faults/ must be some configuration's."""

import shutil
import subprocess
import tempfile
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def configured_patches():
    found = {}
    for config in sorted((ROOT / "signoff").glob("*.toml")):
        if config.name.endswith(".limits.toml"):
            continue
        for fault in tomllib.loads(config.read_text()).get("fault", []):
            found[fault["name"]] = (config.name, ROOT / fault["patch"])
    return found


def patched_files(text):
    """The files a unified diff changes (its '+++ b/...' lines)."""
    names = []
    for line in text.splitlines():
        if line.startswith("+++ "):
            name = line[4:].split("\t")[0].strip()
            names.append(name[2:] if name.startswith("b/") else name)
    return names


def applies(patch):
    """(True, '') when the patch applies to copies of its files, else (False, patch's output)."""
    text = patch.read_text()
    files = patched_files(text)
    if not files:
        return False, "the patch changes no file"
    with tempfile.TemporaryDirectory() as folder:
        for name in files:
            source = ROOT / name
            if not source.is_file():
                return False, f"{name} is not in the tree"
            (Path(folder) / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(source, Path(folder) / name)
        done = subprocess.run(["patch", "-p1", "--dry-run", "-s", "-i", str(patch)], cwd=folder,
                              capture_output=True, text=True)
        return done.returncode == 0, done.stdout + done.stderr


class Faults(unittest.TestCase):
    def test_every_patch_applies(self):
        patches = configured_patches()
        self.assertTrue(patches, "no [[fault]] in signoff/")
        for name, (config, patch) in patches.items():
            with self.subTest(fault=name, config=config):
                self.assertTrue(patch.is_file(), f"{patch} is missing")
                ok, output = applies(patch)
                self.assertTrue(ok, f"{patch.name} does not apply: {output}")

    def test_every_patch_is_a_configured_fault(self):
        used = {patch.resolve() for _, patch in configured_patches().values()}
        for patch in sorted((ROOT / "tests" / "faults").glob("*.patch")):
            self.assertIn(patch.resolve(), used, f"{patch.name} is no configuration's fault")


class Reader(unittest.TestCase):
    def test_patched_files(self):
        text = "# a comment\n--- a/x/one.sp\n+++ b/x/one.sp\n@@ -1 +1 @@\n-a\n+b\n--- a/two.tcl\n+++ b/two.tcl\t2026\n"
        self.assertEqual(patched_files(text), ["x/one.sp", "two.tcl"])
        self.assertEqual(patched_files("no diff here\n"), [])

    def test_a_stale_patch_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            stale = Path(folder) / "stale.patch"
            stale.write_text("--- a/Makefile\n+++ b/Makefile\n@@ -1,1 +1,1 @@\n-no such line in the Makefile\n+x\n")
            ok, _ = applies(stale)
            self.assertFalse(ok)
            missing = Path(folder) / "missing.patch"
            missing.write_text("--- a/none/such.file\n+++ b/none/such.file\n@@ -1 +1 @@\n-a\n+b\n")
            self.assertEqual(applies(missing), (False, "none/such.file is not in the tree"))


if __name__ == "__main__":
    unittest.main()
