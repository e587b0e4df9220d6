from pathlib import Path

import yaml


def read_yaml(path, error, what):
    """(composed node tree, loaded data) of a YAML file; raises error naming the file, and the line where known."""
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as fault:
        raise error(f"{path}: cannot read {what}: {getattr(fault, 'strerror', None) or fault}") from None
    try:
        return yaml.compose(text, Loader=yaml.SafeLoader), yaml.safe_load(text)
    except yaml.YAMLError as fault:
        mark = getattr(fault, "problem_mark", None)
        line = f":{mark.line + 1}" if mark else ""
        raise error(f"{path}{line}: not valid YAML: {getattr(fault, 'problem', None) or fault}") from None
