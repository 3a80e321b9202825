"""Opvert command line entry"""

from opvert.cli import main

raise SystemExit(main())
