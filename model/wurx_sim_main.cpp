// wurx model runner
#include <memory>
#include "Vwurx_sim.h"
#include "verilated.h"

int main(int argc, char** argv)
{
    const std::unique_ptr<VerilatedContext> context{new VerilatedContext};
    context->threads(1);
    context->commandArgs(argc, argv);
    const std::unique_ptr<Vwurx_sim> top{new Vwurx_sim{context.get()}};

    // toggle clk8 until the run finishes; a slot is two evaluations
    top->clk8 = 0;
    top->eval();
    while (!context->gotFinish()) {
        context->timeInc(2222);
        top->clk8 = !top->clk8;
        top->eval();
    }
    top->final();
    return context->gotError() ? 1 : 0;
}
