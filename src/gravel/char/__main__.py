# python -m gravel.char
import sys

from gravel.char.characterise import main

sys.exit(main())
