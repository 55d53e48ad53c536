import sys

from .post import main

# The model bench is a command of its own, not a reader of one deck's waveforms
if sys.argv[1:2] == ["model"]:
    from .modelbench import main as model_main

    sys.exit(model_main(sys.argv[2:]))

sys.exit(main())
