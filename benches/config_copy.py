"""Copies of the channel's configuration for runs outside CI, written as TOML."""


def toml_value(item):
    if isinstance(item, str):
        return '"' + item.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(item, bool):
        return "true" if item else "false"
    if isinstance(item, list):
        return "[" + ", ".join(toml_value(entry) for entry in item) + "]"
    if isinstance(item, dict):
        return "{" + ", ".join(f"{key} = {toml_value(entry)}" for key, entry in item.items()) + "}"
    return repr(item)


def table(header, entries):
    return [header] + [f"{key} = {toml_value(entry)}" for key, entry in entries.items()] + [""]


def cells_and_settings(config):
    """The [library], [[cell]], [models] and [spice] tables of a configuration."""
    lines = table("[library]", config["library"])
    for cell in config.get("cell", []):
        lines += table("[[cell]]", cell)
    for name in ("models", "spice"):
        if name in config:
            lines += table(f"[{name}]", config[name])
    return lines
