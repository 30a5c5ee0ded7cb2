import os
import tomllib


class ConfigError(Exception):
    pass


def config_parts(root, name):
    """The configuration NAME and every file that it includes, each included file first."""
    parts = []

    def read(path):
        full = os.path.join(root, path)
        try:
            with open(full, "rb") as handle:
                entry = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise ConfigError(f"{full}: {error}") from None
        included = entry.get("include", [])
        for other in [included] if isinstance(included, str) else included:
            read(other)
        parts.append(entry)

    read(name)
    return parts
