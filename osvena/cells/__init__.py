from .bias import draw as bias
from .buf import draw as buf
from .fill import draw as fill
from .latch import draw as latch
