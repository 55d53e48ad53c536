import sys

from .post import main

# The model and tempco benches are commands of their own, not readers of one deck's waveforms
if sys.argv[1:2] == ["model"]:
    from .modelbench import main as model_main

    sys.exit(model_main(sys.argv[2:]))
if sys.argv[1:2] == ["tempco"]:
    from .tempcobench import main as tempco_main

    sys.exit(tempco_main(sys.argv[2:]))

sys.exit(main())
