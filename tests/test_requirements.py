import re
from importlib import metadata
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PIN = re.compile(r"^([A-Za-z0-9][A-Za-z0-9._-]*)==([A-Za-z0-9.+!-]+)$")


def canonical(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def pins():
    found = {}
    for line in (ROOT / "requirements.txt").read_text().splitlines():
        match = PIN.match(line.strip())
        assert match, f"requirements.txt: {line!r} is not NAME==VERSION"
        found[canonical(match[1])] = match[2]
    return found


def test_every_installed_package_is_pinned_at_its_version():
    pinned = pins()
    installed = {canonical(dist.metadata["Name"]): dist.version for dist in metadata.distributions()}
    installed.pop("broadstep", None)
    assert installed == pinned


def test_package_requirements_are_all_pinned():
    pinned = pins()
    needed = metadata.requires("broadstep") or []
    names = {canonical(re.split(r"[<>=!~;\[ ]", requirement, maxsplit=1)[0]) for requirement in needed}
    assert names and names <= set(pinned)
