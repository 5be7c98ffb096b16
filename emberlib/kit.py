"""Paths into the process kit, each checked to exist."""

import os
import re
import subprocess
import tomllib
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path
from . import EmberError

KIT = "ihp-sg13g2"
LIBRARY = "sg13g2_stdcell"


class KitError(EmberError):
    pass


@dataclass(frozen=True)
class Kit:
    name: str
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def spiceinit(self):
        return self.root / "libs.tech" / "ngspice" / ".spiceinit"

    @property
    def cells(self):
        return self.root / "libs.ref" / LIBRARY

    @property
    def netlist(self):
        return self.cells / "spice" / f"{LIBRARY}.spice"

    @property
    def lef(self):
        return self.cells / "lef" / f"{LIBRARY}.lef"

    @property
    def verilog(self):
        return self.cells / "verilog" / f"{LIBRARY}.v"

    def liberty(self, corner):
        return self.cells / "lib" / f"{LIBRARY}_{corner}.lib"

    def shipped_corners(self):
        prefix = f"{LIBRARY}_"
        return sorted(path.stem[len(prefix):] for path in (self.cells / "lib").glob(f"{prefix}*.lib"))

    def corner_library(self, kind):
        return self.models / f"corner{kind}.lib"

    def source_path(self):
        """The folders the kit's .spiceinit adds to ngspice's source path, in order."""
        folders = []
        environment = {"PDK_ROOT": str(self.root.parent), "PDK": self.name}
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"\s*setcs\s+sourcepath\s*=\s*\((.*)\)", line)
            if not match:
                continue
            for word in match.group(1).split():
                if word == "$sourcepath":
                    continue
                folder = Path(re.sub(r"\$(\w+)", lambda m: environment.get(m.group(1), m.group(0)), word))
                if folder not in folders:
                    folders.append(folder)
        return folders

    def osdi_files(self):
        environment = {"PDK_ROOT": str(self.root.parent), "PDK": self.name}
        files = []
        for line in self.spiceinit.read_text().splitlines():
            match = re.match(r"\s*osdi\s+'?([^'\s]+)'?", line)
            if match:
                files.append(Path(re.sub(r"\$(\w+)", lambda m: environment[m.group(1)], match.group(1))))
        return files


def find_kit(name=KIT):
    """The kit under $PDK_ROOT, after checking every path the chain reads."""
    if name != KIT:
        raise KitError(f"kit {name!r} is not supported: emberlib characterises {KIT} only")
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise KitError("PDK_ROOT is not set: it must name the folder that holds ihp-sg13g2")
    kit = Kit(name, Path(pdk_root) / name)
    needed = [kit.root, kit.spiceinit, kit.netlist, kit.lef, kit.verilog,
              kit.corner_library("MOSlv"), kit.corner_library("RES"), kit.corner_library("CAP")]
    missing = [str(path) for path in needed if not path.exists()]
    if missing:
        raise KitError(f"kit {name} is incomplete under {pdk_root}: missing " + ", ".join(missing))
    if not kit.shipped_corners():
        raise KitError(f"kit {name} ships no Liberty under {kit.cells / 'lib'}")
    missing = [str(path) for path in kit.osdi_files() if not path.exists()]
    if missing:
        raise KitError("the kit's .spiceinit loads OSDI files that do not exist: " + ", ".join(missing))
    return kit


def read_toml(path, error):
    """A TOML file as a dict, or `error` naming the file when it is missing or does not parse."""
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise error(f"{path} does not exist") from None
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{path} does not parse: {problem}") from None


def library_sections(path):
    """Section names of a corner library (.LIB name ... .ENDL)."""
    return [match.group(1) for match in re.finditer(r"^\s*\.lib\s+(\S+)\s*$", Path(path).read_text(),
                                                   re.IGNORECASE | re.MULTILINE)]


def resolve(name, folders, here=None):
    candidates = ([here] if here else []) + list(folders)
    for folder in candidates:
        path = Path(folder) / name
        if path.exists():
            return path
    raise KitError(f"{name} is not found in the source path ({', '.join(str(f) for f in candidates)})")


def files_read(text, folders, here=None, seen=None):
    """Every file that a netlist text reads through .include and .lib, recursively."""
    seen = [] if seen is None else seen
    for line in text.splitlines():
        match = re.match(r"\s*\.(include|inc|lib)\s+['\"]?([^'\"\s]+)['\"]?(\s+\S+)?\s*$", line, re.IGNORECASE)
        if not match:
            continue
        if match.group(1).lower() == "lib" and match.group(3) is None:
            continue
        path = resolve(match.group(2), folders, here)
        if path in seen:
            continue
        seen.append(path)
        files_read(path.read_text(errors="replace"), folders, path.parent, seen)
    return seen


@lru_cache(maxsize=1)
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* \t")
    raise KitError("ngspice -v printed no version line: " + (result.stdout + result.stderr).strip()[:200])


def cell_area(kit, cell):
    """Area in square micrometres, from the SIZE of the cell's LEF macro."""
    text = kit.lef.read_text()
    match = re.search(rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise KitError(f"{cell} has no MACRO in {kit.lef}")
    size = re.search(r"SIZE\s+([\d.]+)\s+BY\s+([\d.]+)", match.group(1))
    if not size:
        raise KitError(f"{cell} has no SIZE in {kit.lef}")
    return round(float(size.group(1)) * float(size.group(2)), 6)


def subckt_ports(kit, cell):
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", kit.netlist.read_text(), re.MULTILINE | re.IGNORECASE)
    if not match:
        raise KitError(f"{cell} has no .subckt in {kit.netlist}")
    return match.group(1).split()


def internal_nodes(kit, cell):
    """Nets of the cell's transistors that are not ports, in netlist order."""
    text = kit.netlist.read_text()
    match = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*?)$(.*?)^\.ends", text,
                      re.MULTILINE | re.IGNORECASE | re.DOTALL)
    if not match:
        raise KitError(f"{cell} has no .subckt in {kit.netlist}")
    ports = {port.lower() for port in match.group(1).split()}
    nodes = []
    for line in match.group(2).splitlines():
        words = line.split()
        if not words or not words[0].upper().startswith("X") or len(words) < 6:
            continue
        for net in words[1:5]:
            net = net.lower()
            if net not in ports and net not in nodes:
                nodes.append(net)
    return nodes
