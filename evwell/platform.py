import argparse
import re
import shutil
import sys
from pathlib import Path

ASSIGNMENT = re.compile(r"^\s*(?:export\s+)?(?P<name>[A-Za-z_][A-Za-z0-9_]*)\s*(?:\?=|:=|\+=|=)")
MERGED_LEF = "evwell.lef"


class PlatformError(Exception):
    pass


# MAKE SETTINGS
def logical_lines(text):
    """Lines of a makefile with backslash continuations joined, each as the list of its physical lines."""
    lines, pending = [], []
    for line in text.splitlines(keepends=True):
        pending.append(line)
        if not line.rstrip("\n").endswith("\\"):
            lines.append(pending)
            pending = []
    if pending:
        lines.append(pending)
    return lines


def settings(text, source):
    """Name and whole text of each assignment, in file order. Any other line but a comment is refused."""
    found = []
    for physical in logical_lines(text):
        match = ASSIGNMENT.match(physical[0])
        if match:
            found.append((match["name"], "".join(physical)))
        elif physical[0].strip() and not physical[0].lstrip().startswith("#"):
            raise PlatformError(f"{source}: not a plain assignment: {physical[0].strip()}")
    return found


def overlay_config(kit_text, overlay_text, source="overlay"):
    """The kit's config.mk with each assignment that the overlay names replaced, in place, by the overlay's."""
    replacements = {}
    for name, text in settings(overlay_text, source):
        if name in replacements:
            raise PlatformError(f"{source}: {name} is set twice")
        replacements[name] = text if text.endswith("\n") else text + "\n"

    # only assignments outside make conditionals are replaced
    depth, output, used = 0, [], set()
    for physical in logical_lines(kit_text):
        first = physical[0].lstrip()
        if re.match(r"(ifeq|ifneq|ifdef|ifndef)\b", first):
            depth += 1
        elif re.match(r"endif\b", first):
            depth -= 1
        match = ASSIGNMENT.match(physical[0])
        if depth == 0 and match and match["name"] in replacements:
            name = match["name"]
            if name in used:
                raise PlatformError(f"the kit's config.mk assigns {name} more than once at top level")
            used.add(name)
            output.append(replacements[name])
        else:
            output.extend(physical)

    missing = sorted(set(replacements) - used)
    if missing:
        raise PlatformError(f"{source}: the kit's config.mk has no top-level {', '.join(missing)} to replace")
    return "".join(output)


# LEF
def merged_lef(site_lef, cell_lefs):
    """One LEF with the site ahead of the macros, for SC_LEF."""
    body = []
    for path in [site_lef, *cell_lefs]:
        text = Path(path).read_text()
        start = re.search(r"^(SITE|MACRO) ", text, re.MULTILINE)
        end = text.rfind("END LIBRARY")
        if start is None or end < 0:
            raise PlatformError(f"{path}: no SITE or MACRO, or no END LIBRARY")
        body.append(text[start.start():end].rstrip() + "\n")
    header = 'VERSION 5.8 ;\nBUSBITCHARS "[]" ;\nDIVIDERCHAR "/" ;\n\n'
    return header + "\n".join(body) + "\nEND LIBRARY\n"


# PLATFORM
def build(kit, overlay, output, site_lef, cell_lefs, libs, gds):
    kit, overlay, output = Path(kit), Path(overlay), Path(output)
    inputs = [kit / "config.mk", overlay / "config.mk", Path(site_lef), *map(Path, cell_lefs),
              *map(Path, libs), *map(Path, gds)]
    missing = [str(path) for path in inputs if not path.is_file()]
    if missing:
        raise PlatformError(f"missing input: {', '.join(missing)}")
    if not cell_lefs or not libs or not gds:
        raise PlatformError("the platform needs at least one cell LEF, one Liberty file and one GDS")

    config = overlay_config((kit / "config.mk").read_text(), (overlay / "config.mk").read_text(),
                            str(overlay / "config.mk"))
    lef = merged_lef(site_lef, cell_lefs)

    if output.exists():
        shutil.rmtree(output)
    shutil.copytree(kit, output)
    (output / "config.mk").write_text(config)
    for path in overlay.iterdir():
        if path.is_file() and path.name != "config.mk":
            shutil.copy(path, output / path.name)
    for folder in ("lef", "lib", "gds"):
        (output / folder).mkdir(exist_ok=True)
    (output / "lef" / MERGED_LEF).write_text(lef)
    for path in libs:
        shutil.copy(path, output / "lib" / Path(path).name)
    for path in gds:
        shutil.copy(path, output / "gds" / Path(path).name)


def main(argv=None):
    parser = argparse.ArgumentParser(description="copy the kit's ORFS platform and lay our overlay over it")
    parser.add_argument("--kit", required=True)
    parser.add_argument("--overlay", required=True)
    parser.add_argument("--out", required=True)
    parser.add_argument("--site-lef", required=True)
    parser.add_argument("--lef", nargs="+", default=[])
    parser.add_argument("--lib", nargs="+", default=[])
    parser.add_argument("--gds", nargs="+", default=[])
    args = parser.parse_args(argv)
    try:
        build(args.kit, args.overlay, args.out, args.site_lef, args.lef, args.lib, args.gds)
    except PlatformError as error:
        print(f"platform: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
