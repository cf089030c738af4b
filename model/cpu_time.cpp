// wurx model CPU clock
#include <ctime>

extern "C" double wurx_cpu_seconds()
{
    return static_cast<double>(std::clock()) / CLOCKS_PER_SEC;
}
