"""Entry point of python -m hone."""

from hone.cli import main

raise SystemExit(main())
