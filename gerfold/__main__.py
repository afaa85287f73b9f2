from gerfold.cli import main

raise SystemExit(main())
