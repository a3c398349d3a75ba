#include "util/digest.hpp"

#include <fstream>
#include <memory>

#include <fmt/format.h>
#include <openssl/evp.h>

#include "error.hpp"

namespace uxtri {

namespace {

struct ContextFree {
    void operator()(EVP_MD_CTX* context) const { EVP_MD_CTX_free(context); }
};

class Sha256 {
public:
    Sha256() : context_(EVP_MD_CTX_new()) {
        if (!context_ || EVP_DigestInit_ex(context_.get(), EVP_sha256(), nullptr) != 1)
            throw Error("SHA-256 is not available from libcrypto");
    }

    void add(const char* data, std::size_t size) {
        if (EVP_DigestUpdate(context_.get(), data, size) != 1) throw Error("SHA-256 update failed");
    }

    std::string hex() {
        unsigned char sum[EVP_MAX_MD_SIZE];
        unsigned int size = 0;
        if (EVP_DigestFinal_ex(context_.get(), sum, &size) != 1) throw Error("SHA-256 final failed");
        std::string out;
        for (unsigned int i = 0; i < size; ++i) out += fmt::format("{:02x}", sum[i]);
        return out;
    }

private:
    std::unique_ptr<EVP_MD_CTX, ContextFree> context_;
};

}  // namespace

std::string sha256_hex(std::string_view data) {
    Sha256 sum;
    sum.add(data.data(), data.size());
    return sum.hex();
}

std::string file_sha256(const std::filesystem::path& path) {
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error(fmt::format("{} is missing or unreadable", path.string()));
    Sha256 sum;
    char buffer[1 << 16];
    while (in.read(buffer, sizeof buffer) || in.gcount() > 0) sum.add(buffer, static_cast<std::size_t>(in.gcount()));
    if (in.bad()) throw Error(fmt::format("{}: read error", path.string()));
    return sum.hex();
}

}  // namespace uxtri
