#!/usr/bin/env python3
"""Documents parse check."""

import sys
from pathlib import Path

import docutils.core
import docutils.utils

ROOT = Path(__file__).resolve().parent.parent


def parse(path):
    """Parse one document and return docutils' messages at warning level or above."""
    messages = []

    def keep(message):
        messages.append(message.astext().replace("\n", " "))

    settings = {"report_level": 5, "halt_level": 5, "warning_stream": False}
    document = docutils.core.publish_doctree(path.read_text(encoding="utf-8"), source_path=str(path),
                                             settings_overrides=settings)
    for node in document.traverse(docutils.nodes.system_message):
        if node["level"] >= docutils.utils.Reporter.WARNING_LEVEL:
            keep(node)
    return messages


def main():
    documents = sorted((ROOT / "doc").rglob("*.rst"))
    if not documents:
        print("parse_docs: no .rst file under doc/", file=sys.stderr)
        return 1

    # Parse every document and list each complaint
    failures = 0
    for path in documents:
        messages = parse(path)
        name = path.relative_to(ROOT)
        print(f"parse_docs: {name}: {len(messages)} problems")
        for message in messages:
            print(f"  {message[:240]}")
        failures += len(messages)

    print(f"parse_docs: {len(documents)} documents, {failures} problems")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
