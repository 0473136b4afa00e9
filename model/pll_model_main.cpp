#include <cstring>
#include <memory>
#include <string>
#include <vector>

#include "Vpll_model.h"
#include "verilated.h"

// --name value on the command line becomes +name=value for $value$plusargs
int main(int argc, char **argv) {
    std::vector<std::string> words{argv[0]};
    for (int i = 1; i < argc; ++i) {
        std::string word = argv[i];
        if (word.rfind("--", 0) == 0 && i + 1 < argc) {
            std::string name = word.substr(2);
            for (char &c : name)
                if (c == '-')
                    c = '_';
            words.push_back("+" + name + "=" + argv[++i]);
        } else {
            fprintf(stderr, "pll_model: unexpected argument %s\n", argv[i]);
            return 2;
        }
    }
    std::vector<const char *> pointers;
    for (const std::string &word : words)
        pointers.push_back(word.c_str());

    auto context = std::make_unique<VerilatedContext>();
    context->commandArgs(static_cast<int>(pointers.size()), pointers.data());
    auto top = std::make_unique<Vpll_model>(context.get());

    top->step = 0;
    top->eval();
    while (!context->gotFinish()) {
        top->step = !top->step;
        top->eval();
    }
    int code = top->exit_code;
    top->final();
    return code;
}
